* ------------------------------------------------------------------------------
* burst.sp : 4 GHz burst into 50 ohm for the wrdata reader tests
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-4
vsrc src 0 sin(0 0.4 4e9 0.2n 0)
rsrc src ant 50
rant ant 0 50
vclk clk 0 pulse(0 1.2 0 40p 40p 0.5n 1.0929n)
.control
set num_threads=1
tran 5p 2n 0 5p
wrdata burst.wrdata v(ant) v(clk)
.endc
.end
