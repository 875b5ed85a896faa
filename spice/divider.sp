* riolock divider, N = 3P + S with P = 2

.subckt divider clk swallow0 swallow1 out vdd vss

* prescaler and counters
xprescaler clk mode prescaled vdd vss prescaler
xcounters prescaled swallow0 swallow1 mode out vdd vss counters

.ends divider
