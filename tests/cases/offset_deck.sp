* deck for the offset bench tests
xdrive 0 vdd in a standin
xdet vdd 0 a b clk q detector
xother vdd 0 a b clk q2 detector
xload 0 vdd q qb standin
