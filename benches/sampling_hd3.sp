KUNAR stage-1 sampling network distortion at 2.4 MHz, full scale

.include stage1_fixture.inc

* 0.78 V differential peak at 31/64 of the clock (2.42 MHz at 5 MS/s)
Vinp vinp_src 0 sin(0.9  0.39 {31/64*fclk})
Vinn vinn_src 0 sin(0.9 -0.39 {31/64*fclk})

* Bench only: charge held on the stage-1 array, as a voltage, weighted by
* plate (Cf 4 units, each Cs half 2 units)
Eheld held 0 vol='(4*(v(xmdac1.fp) - v(xmdac1.fn)) + 2*(v(xmdac1.ap) - v(xmdac1.an))
+ + 2*(v(xmdac1.bp) - v(xmdac1.bn)))/8 - (v(xmdac1.sp) - v(xmdac1.sn))'

.control
set num_threads=1
save v(held) v(p1e)
tran 0.5n 14.1u 0 5n
linearize v(held) v(p1e)
set wr_singlescale
set wr_vecnames
wrdata sampling_hd3.txt v(held) v(p1e)
.endc
.end
