search logic in d_cosim, clocked with a scripted comparator

* The test links build/tune_search.vvp into the run folder, as signoff does for a bench
.model search_logic d_cosim simulation="ivlng" sim_args=["tune_search.vvp"]
.include ../../benches/search.inc

* SOURCES
* The clock swings to the lowest rail at which the search runs, reset and cmp to the highest.
* cmp answers as for a rail that peaks at code 19, with decisions at 11, 16, 21 and 26 us.
vrail rail 0 1.8
vclock clock_source 0 pulse(0 1.1 1u 1n 1n 499n 1u)
vreset reset_source 0 pwl(0 0 2.3u 0 2.301u 1.95)
vcompare compare_source 0 pwl(0 1.95 13.5u 1.95 13.501u 0 18.5u 0 18.501u 1.95)
rclock clock_source clk 1k
rreset reset_source rst_n 1k
rcompare compare_source cmp 1k

xsearch clk rst_n cmp b4 b3 b2 b1 b0 track_a track_b strobe done rail 0 search logic_high=1.8

* GATE LOADS
cb4 b4 0 2f
cb3 b3 0 2f
cb2 b2 0 2f
cb1 b1 0 2f
cb0 b0 0 2f
ctrack_a track_a 0 2f
ctrack_b track_b 0 2f
cstrobe strobe 0 2f
cdone done 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 32u
wrdata search_cosim.txt v(b4) v(b3) v(b2) v(b1) v(b0) v(track_a) v(track_b) v(strobe) v(done)
.endc

.end
