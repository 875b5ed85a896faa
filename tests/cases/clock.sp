Clock pair for the measurement tests
vdd vdd 0 0.7
rload vdd 0 1k
vref ref 0 pulse(0 0.7 0.1n 20p 20p 0.98n 2.5n)
vdiv div 0 pulse(0 0.7 0.13n 20p 20p 0.98n 2.5n)
.control
set wr_singlescale
set wr_vecnames
tran 25p 13n 0 25p
wrdata clock.txt v(ref) v(div) i(vdd)
.endc
.end
