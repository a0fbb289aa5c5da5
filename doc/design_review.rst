======================
Wetpulse design review
======================

1. Findings
===========

The plan was reviewed before any circuit was designed, and again after each change of the
architecture. The table below holds every finding with its failing case, its severity, the fix that the
plan now contains and the test or run that covers it. A finding whose run does not exist yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - 2.5 mA of tank current slews about 0.5 pF through a 0.8 V window in 260 to 280 ps, which puts
       little energy in band, and faster edges break 6 mW.
     - high
     - Edge equation and clamp power sized together on the pulse bench.
     - Pulse bench at every corner (edge_ps, band_fraction, supply_mw; row pulse_band_fraction of the
       project's configuration); top bench rows band_fraction and power. Edges stay near 285 ps and the
       band fraction near 0.07, so the row is open.
   * - DR2
     - Pulse A set by X and cleared by a flip-flop clocked by P is one clock-to-output delay long, which
       moves the lock point to about 80 ps of lead.
     - high
     - Both ends of A pass through identical flip-flop and gate paths.
     - Loop bench: the open-loop detector's zero (pd_zero_lead_ps); dll bench row dll_phase (mean
       switch-edge error -0.2 to -9.2 ps at four tank phases at typical, scratch runs before CI). The
       pulse flip-flops also raced the P edge near L = 0 (CH2).
   * - DR3
     - The tank node's crossing moves by about 126 ps with the data, and with DATA low at enable the
       digitizer may never see the release edges.
     - high
     - P is taken from the PA gate drive, with a fixed delay for the PA and tank phase.
     - Top bench: DATA low from EN until LOCK, then PRBS5; it prints the lead of the switch gate
       against the tank current (lead_ps, phase_error_ps).
   * - DR4
     - A switch ground far from the clip node's low level makes a pulse at each change of the data, and
       the references' load follows the data.
     - high
     - VREF_S servoed near the low clamp through a replica; vref_high holds within 20 mV over five ones
       and four zeros. With soft clamps the step is about 0.3 V.
     - Pulse bench (ripple_h_mv, ripple_l_mv, ripple_s_mv; row pulse_on_off); top bench row on_off.
       VREF_S ripple exceeds 20 mV at typical and fast, which is open.
   * - DR5
     - From an arbitrary tank phase the loop must move up to 3T/4, where the line's gain varies 4 to 8
       times, so a stable loop is too slow to lock in 400 ns.
     - high
     - The quarter-period reading at release selects a T/2 coarse step, so the loop moves at most T/4.
     - Loop bench at both ends of the fine range (row ea_phase_margin); dll bench at four tank phases
       (rows dll_lock_time, dll_phase).
   * - DR6
     - At slow and 0 °C some code pairs took CLIP below VSS or put more than 1.65 V across the switch.
     - high
     - Replaced by DR17: the reference drivers servo replica stacks, so a code sets a clip level.
     - Top bench row lv_rating; pulse bench row pulse_lv_rating at every corner.
   * - DR7
     - The error amplifier's inputs sit near VDD/16, where a complementary self-biased pair carries no
       current and the loop never starts.
     - high
     - PMOS input pair with its own self-biased tail and a start-up path.
     - Startup bench (row startup: the error amplifier starts from 0 V at every corner); loop bench
       (row ea_phase_margin).
   * - DR8
     - With the tone lost, P stays low, every reading is lead, LOCK stays high and VCTL runs to a rail.
     - medium
     - A lead reading needs a P edge since the previous X edge; two bit clocks without P clear LOCK and
       repeat the release.
     - dll_control bench (``make rtl``), cases "two clocks without P clear lock" and "no lock without
       P"; dll run at typical with the tone stopped for 50 ns from 20 ns after LOCK (row
       dll_tone_restored of the project's configuration in CI): LOCK high again at the end, worst edge
       -1.4 ps, met.
   * - DR9
     - Binary-tree DACs and a large top level would take 32 to 40 minutes a corner.
     - high
     - Device ceilings per leaf, 4 + 4 bit DACs, sequencing in SystemVerilog.
     - Device counts of every leaf and of the top netlist in the README (573 MOS at the top); each
       bench's run time in the CI log.
   * - DR10
     - The first start-up schedule left 235 ps of error at 250 ns.
     - medium
     - P valid at 20 ns, release at about 40 ns, a move of at most T/4.
     - dll bench row dll_lock_time at four tank phases.
   * - DR11
     - Systematic error plus three sigma of random error at slow came to 72 ps against 60 ps.
     - medium
     - Systematic error within 30 ps and random error within 6.5 ps (1 sigma) at slow.
     - dll bench rows dll_mismatch_lock and dll_mismatch_phase (20 samples at slow).
   * - DR12
     - A coarse step 19% long at slow leaves L near T, where the fine range ends still lagging.
     - high
     - The sampler reads P a delay tau_d after X, larger than the step error plus its aperture.
     - Delay-line bench (row coarse_step_error of the project's configuration: -21, -12 and +20 ps at
       typical, slow and fast after the ramp-based step); dll runs at four tank phases at slow and fast
       (rows dll_lock_extremes and dll_phase_extremes).
   * - DR13
     - Equal high and low times give only odd harmonics, so the band fraction was about 0.22.
     - high
     - Replaced by DR18: a high time near T/3 needs a passive path.
     - The three band fraction attempts in the design notes; pulse bench row pulse_band_fraction.
   * - DR14
     - A supply sag after lock slows the X path by 150 to 200 ps and runs the fine delay to its end
       while LOCK stays high.
     - high
     - The fine range covers the drift; VCTL at an end clears LOCK, and 32 readings there repeat the
       release.
     - dll_control bench (``make rtl``), cases "range end clears lock" and "retry after 32 end
       readings"; dll run at typical with the supply ramped from 1.32 to 1.08 V over 240 ns from LOCK
       and back (rows dll_ramp_tracking and dll_ramp_lock of the project's configuration in CI): LOCK
       high at the end, worst edge 88.77 ps while locked, open. No bench of the project runs a sag
       faster than this ramp.
   * - DR15
     - EN falling during calibration lets the search finish against a stopped detector and keeps wrong
       codes until reset.
     - medium
     - EN low before CAL_DONE aborts the search; codes return to mid-range and the search restarts.
     - None yet: the calibration logic is not built; the case is an open item in signoff/pending.
   * - DR16
     - LOCK after 32 lead readings rises with about 97 ps of error left, and the dll bench stopped before
       the loop had settled.
     - medium
     - LOCK after 40 lead readings, about three time constants of the loop at its lowest gain; the dll
       bench runs until the phase moves by less than 2 ps over 20 bit clocks.
     - dll_control bench (``make rtl``), cases "no lock after 39 lead readings" and "lock after 40 lead
       readings"; the dll bench stops when VCTL's mean over 20 bit clocks has moved by less than 2 ps of
       delay, within 600 ns (1 us for the retry and tone-stop runs), and prints the phase over the last 20 bit clocks.
   * - DR17
     - Soft clamps need 1.2 V at 1 mA per stack, so the planned window cannot be reached and the switch
       closes on a 0.3 V step.
     - high
     - Reachable window, ratings with a cascode in the switch where needed, band fraction at risk.
     - Pulse bench at slow with codes 255/0 and 0/255 (CLIP minimum -0.50 and -0.41 V, switch
       VGD magnitude 1.58 and 1.49 V), and the code sweep over 16 pairs at every corner (benches/codes.csv).
   * - DR18
     - A DC sink on CLIP has no headroom, since CLIP rests below VSS and above 1.65 V.
     - high
     - No current source on CLIP; a passive path is one of the band fraction attempts.
     - Pulse bench (high_fraction, clip_min_v, clip_junction_ua) at every corner.
   * - DR19
     - VREF_S cannot sit below VSS while it sinks, so the switch steps by about 0.5 V and on/off falls to
       about 17 dB.
     - high
     - VREF_S at +0.1 V or higher, switch gate slew near 150 ps, windows T/8 after each switch edge.
     - Pulse bench on/off with both steps (closing_zero_db, opening_zero_db) at every corner; top bench
       row on_off.
   * - DR20
     - A long coarse step at slow leaves starting phases that never lock, since every release makes the
       same choice.
     - high
     - Each repeated release takes the opposite coarse choice.
     - dll_control bench (``make rtl``), cases "retry flips the step out" and "tone back: retry flips
       the step in"; dll run at slow from tank phase 40 degrees, where the first reading falls near
       tau_d (row dll_worst_start of the project's configuration; the phase is estimated from a typical
       and a short slow run, and the run prints how many releases it made).
   * - DR21
     - A gate delay standing for a phase angle moved the lock point 72 ps outside T/4.
     - high
     - P's delay stands only for the PA and tank; the lead is measured against the tank current.
     - dll bench row dll_phase, measured against the series tank's current.
   * - DR22
     - The counters would exceed the phase detector's device ceiling and the top level would reach 820
       MOS.
     - medium
     - Sequencing in dll_control through d_cosim; codes from a recorded sweep until calibration exists.
     - dll_control runs in ngspice through d_cosim in the dll and top benches; device counts in the
       README; run times in the CI log.

2. Second review of the plan
============================

A second reading of the plan raised five cases. Each held for the plan and is the same fault as one of
the findings above, so it is covered where that finding is.

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Status
   * - A coarse step error leaves the loop stuck on the lagging side
     - DR12, DR20
     - Logic part closed (opposite choice at each repeated release); coarse step within 25 ps of T/2 at
       every corner; dll runs at slow from the worst start and at four phases at slow and fast in CI.
   * - No fourth harmonic, L network too damped
     - DR13, DR17, DR18
     - Open until the pulse bench records the band fraction attempts.
   * - A supply sag after lock runs the fine delay out of range
     - DR14
     - Logic part closed (range end clears LOCK and retries); the supply ramp run is a row of the
       project's configuration in CI and is open (88.77 ps).
   * - EN dropped during calibration leaves wrong codes
     - DR15
     - Not built: the calibration logic is an open item.
   * - LOCK rises before the loop has settled
     - DR16
     - Logic part closed (40 lead readings); the dll bench runs to the 2 ps stop rule after LOCK.

3. Changes after the reviews
============================

The pulse bench showed that the plan's OOK switch alone cannot reach the specification's on/off ratio,
so the clipper gained a part that the reviews did not see, and the dll bench with the real phase
reference found a race in the phase detector. Their cases are kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CH1
     - With the switch a quarter period ahead of the tank current, it opens at the lower stack's current
       peak and CLIP falls from VREF_S to about -0.34 V inside the last 0's window, and tank harmonics
       leak through the closed switch in every 0. The pulse bench read 12.3 dB at typical and 8.0 dB at
       slow.
     - high
     - A shunt switch from ANT to VSS, closed with the OOK switch and opened about T/4 after the OOK
       switch's gate falls. ANT rests at VSS through L_hp, so the shunt makes no step of its own.
     - Pulse bench rows pulse_on_off (26.7, 23.4 and 28.7 dB at typical, slow and fast) and
       pulse_lv_rating in the project's own configuration; the top bench row on_off.
   * - CH2
     - The P flip-flop is armed by the X flip-flop's output about 190 ps after X, so a P edge sooner than
       that is missed and A runs a whole period long: the loop overshot through L = 0 and ran to the end
       of its range (dll bench, typical, scratch runs of the third attempt at lock).
     - high
     - P reaches its flip-flops, and X the A gate, through equal 250 ps chains, which moves the race to
       about L = -50 ps; B spans a whole P period with weight 1/4.
     - dll bench rows dll_lock_time and dll_phase at four tank phases (LOCK at 342 to 347 ns in scratch
       runs at typical); the loop bench's detector zero.

4. Review of the schematic at typical
=====================================

Once the whole transmitter ran at typical, its netlists, benches, measurements and pending list were
reviewed again, the top bench's waveforms were read, and the pulse bench was run at the slow process with
1.32 V and at the code ends. The table below holds those findings in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR23
     - The switch cascode M7 has its gate at VDD and its drain on CLIP. At slow process, 0 °C and
       1.32 V, with the tank ringing up while the switch is open, its gate-drain voltage reached 1.71 to
       1.86 V against 1.65 V.
     - high
     - M7's gate from its own bias of two diode-connected NMOS, 0.82 to 0.97 V over the ranges, and M7
       widened to 120 um (design notes 3.10).
     - Rows pulse_lv_rating and pulse_lv_rating_edge of the project's configuration (pulse bench at the
       three corners, and at slow process, 0 °C and 1.32 V with EN edges at both code ends).
   * - DR24
     - TANK reached 3.48 V at start-up and dipped to -0.36 V at slow process and 1.32 V, and no row
       rated the PA.
     - high
     - Open: every PA change that kept TANK below 3.3 V lost more than the on/off margin at another
       corner (design notes 3.11).
     - Rows pulse_hv_rating and pulse_hv_rating_edge of the project's configuration; the top bench prints
       hv_peak_v and tank_min_v. pulse_hv_rating_edge is pending with its figure.
   * - DR25
     - The top bench printed the clipper's rating from a run in which LOCK never rose and the clipper sat
       idle.
     - high
     - The top bench prints its ratings only from a run that sent its PRBS5 period.
     - Top bench row lv_rating: no figure at a corner where LOCK does not rise, so the row is open there.
   * - DR26
     - The replicas are single diodes, so a clip level follows its tap less one V_D, and the drivers
       sit at a rail at the code ends.
     - high
     - Open: a replica of two devices does not fit within 1.08 V with its current source (design notes
       3.12).
     - Drivers bench driven from threshold_dac at both code ends, printing REP - TAP at every corner (row
       driver_phase_margin, pending while a loop has no unity-gain crossing at a code end).
   * - DR27
     - The phase rows averaged both edge polarities, so dll_phase read within 10 ps while single edges
       sat 56 to 65 ps off.
     - high
     - Every phase figure takes the worst single edge of either polarity; the switch and replica
       flip-flops' output stages are skewed alike (design notes 4.14 and 4.16).
     - dll_post and the top bench print phase_rising_ps and phase_falling_ps, and phase_error_ps is the
       worst edge (rows dll_phase, dll_lock_time, dll_phase_extremes, dll_mismatch_phase,
       dll_ramp_tracking); tests/test_timing.py covers the worst-edge pick in both orders.
   * - DR28
     - A 3.6 fF trim, fitted at typical, set the lock point.
     - high
     - The trim is gone. X passes a copy of the digitizer's inverter, as DRIVE does (design notes
       4.17).
     - Rows dll_phase at typical and dll_phase_extremes at slow and fast; the extracted core is not
       drawn yet.
   * - DR29
     - The logic bridges swung to the nominal 1.2 V while the ramp case moved VDD.
     - medium
     - COARSE and PRESET reach the transistors through two inverters on VDD (design notes 4.15).
     - Rows dll_ramp_tracking and dll_ramp_lock of the project's configuration, in CI again (design notes
       4.25).
   * - DR30
     - The narrowest window is the tank's whole swing, so the pulse energy is about 1 fJ.
     - medium
     - None for a row of the specification. Stacks in their own isolated well are a later step.
     - None yet: the datasheet that is to print the pulse energy and output power is not written.
   * - DR31
     - With EN low for 200 ns after LOCK and no reset, LOCK never returned in the top bench.
     - high
     - Not built yet.
     - None yet.
   * - DR32
     - With EN low, the supply still drew 1.03 to 1.10 mA.
     - high
     - Not built yet.
     - None yet.

5. Review of the corners work
=============================

The DLL's corner work was read as a loop: the delay line was swept at the three corners and the loop's
small-signal path was run again with the amplifier placed anywhere in the fine range. Seven findings
came out, held in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR33
     - The loop bench placed the amplifier only at the fine range's ends (1.33 to 2.05 ps/mV), while the
       line's gain peaks near the preset (3.54 ps/mV at slow), where the loop had 37 degrees and rang
       with a 62 ns period.
     - high
     - RZ CC set on the A filter's time constant and CC for the crossover at the lowest gain, output
       mirror with a quarter of the gate area (design notes 4.27). A PMOS beta-multiplier matched to the
       input pair holds the amplifier's gm within 1.29 times over the corners, the rest being the
       rppd sheet's corner, and CC and RZ were re-balanced for the slow corner (4.33). CC is 3.0 pF
       since the sampler change raised the detector's gain at slow (4.36).
     - Loop bench at the VCTL of the highest gain and both range ends, one bit of latency (row
       ea_phase_margin, time_constant_ns printed); dll bench at slow.
   * - DR34
     - The preset sat at 0.71 V at every corner, a third of the fine range from its short end, with 298
       ps below it at fast.
     - high
     - A fourth starved stage and a preset from a copy of the line's control device at a fixed ratio of
       IREF, which lands in the middle of the delay range at every corner (design notes 4.26).
     - delay_line bench prints fine_down_ps and fine_up_ps at the three corners (rows coarse_step_error
       and fine_gain_spread); top bench at fast.
   * - DR35
     - From tank phase 90 at slow the first coarse choice falls in the detector's dead zone, and only a
       retry 64 end readings later locks.
     - high
     - A retry now comes after 32 end readings (design notes 4.24). The sampler is clocked three gates
       after the P flip-flop's arming edge and reads pbd, so τ_d tracks the race point (4.34).
     - Rows dll_lock_extremes and dll_worst_start at slow and fast.
   * - DR36
     - The closing and opening edges are matched by a skew of gate sizes fitted at typical, which reads
       17 ps the wrong way at fast and about 120 ps apart at slow.
     - high
     - Open. A servo on the two X polarities against P ran to its range end in three attempts, because
       P cannot see the Miller and tank parts of the split (design notes 4.29). Two servos of the
       closing edge against the closed tank current failed on their comparators and on the opening
       edge (4.32), and mismatch moves the opening edge's target through the PA drive's amplitude
       (4.31). The fitted skew stays.
     - phase_rising_ps and phase_falling_ps of the dll bench (rows dll_phase, dll_phase_extremes,
       dll_mismatch_phase).
   * - DR37
     - LOCK rose a fixed 76 bit clocks after P, 376.5 ns after EN at typical and up to 411 ns at slow.
     - medium
     - A held low and FA and FB started alike while PRESET is high, release two clocks after the coarse
       choice and LOCK after 40 readings (design notes 4.24).
     - lock_ns of the top bench at the three corners, lock_flag_ns of the dll bench (row dll_lock_time).
   * - DR38
     - The supply ramp and the stopped tone left CI, and CI took 90 minutes on 8 cores.
     - high
     - Both cases start at LOCK and are rows of the project's configuration again; the dll runs stop once
       VCTL settles and the top bench once its figures are in; CI prints each bench's CPU minutes
       (design notes 4.25).
     - Rows dll_ramp_tracking, dll_ramp_lock and dll_tone_restored; the CPU table that .ci/run prints.
   * - DR39
     - The band fraction's out_of_reach entries were sentences, which signoff reads as file names.
     - low
     - Three attempt records under doc/attempts, named by the locked row and the project's own.
     - ``signoff lock`` and the rows band_fraction and pulse_band_fraction.
   * - DR40
     - A square tone left the preset off-centre, so some tone-to-clock phases ran to a range end.
     - high
     - Bias lines settled before release, RZ bypassed during preset, LOCK outside guard bands (design
       notes 4.37).
     - Rows square_lock_time and square_lock_drops.
   * - DR41
     - The whole transmitter's closing edge sat 45 to 47 ps beyond T/4 at typical, past the dll bench's rows.
     - high
     - Cascoded error amplifier outputs hold the static phase whatever VCTL (design notes 4.39).
     - Rows top_edge_phase and square_edge_phase.
   * - DR42
     - The first coarse choice read VCTL's preset still rising after EN; square-tone starts locked late.
     - high
     - First choice twelve bit clocks after EN (design notes 4.40).
     - Rows square_lock_time and square_lock_drops at 100 and 137 ps; make start_band.
