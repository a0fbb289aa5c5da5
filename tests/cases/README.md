# Test inputs

| File | Origin |
|---|---|
| burst.sp | ngspice deck: a 4 GHz burst into 50 ohm with a bit-clock column |
| burst.wrdata | generated: the output of `ngspice -b burst.sp` in this folder |
| burst_garbled.wrdata | burst.wrdata with one value mangled (`3.1O415e-02`, a letter O for a zero) |
| burst_truncated.wrdata | burst.wrdata cut off in the middle of a line |
