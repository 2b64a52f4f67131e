* Held-code search on a stand-in clk32 that counts 166 + 2 x code
.param vdd=1.8 base=166 slope=2
.include search_clk32.inc
.include ../../bench/search.inc
.end
