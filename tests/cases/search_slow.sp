* Held-code search on a stand-in clk32 too slow to count below code 32
.param vdd=1.8 base=-60 slope=10
.include search_clk32.inc
.include ../../bench/search.inc
.end
