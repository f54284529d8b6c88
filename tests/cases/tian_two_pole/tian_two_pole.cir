* Tian probe on a two-pole loop, probed on both sides
* ============================================================================
* tian_two_pole.cir  writes loop.txt for the post_loop test
* ============================================================================
* The return ratio is 1300 * 1k/1.3k = 1000 with poles at 1 kHz and 5 MHz.

.param cpole1 = {1 / (2 * 3.141592653589793 * 1e3 * 1e3)}
.param cpole2 = {1 / (2 * 3.141592653589793 * 5e6 * 1e3)}

* ----------------------------------------------------------------------------
* Amplifier output at the probe node
* ----------------------------------------------------------------------------
e11    a1  0   0   y1  1300
r11    a1  b1  1k
c11    b1  0   {cpole1}
e12    c1  0   b1  0   1
r12    c1  d1  1k
c12    d1  0   {cpole2}
e13    o1  0   d1  0   1
rout1  o1  x1  300
vtrack x1  y1  dc 0 ac 1
itrack 0   x1  dc 0 ac 0
rin1   y1  0   1k

* ----------------------------------------------------------------------------
* Amplifier input at the probe node
* ----------------------------------------------------------------------------
e21    a2  0   0   x2  1300
r21    a2  b2  1k
c21    b2  0   {cpole1}
e22    c2  0   b2  0   1
r22    c2  d2  1k
c22    d2  0   {cpole2}
e23    o2  0   d2  0   1
rout2  o2  y2  300
vhold  x2  y2  dc 0 ac 1
ihold  0   x2  dc 0 ac 0
rin2   x2  0   1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage run, then current run
ac dec 20 10 1e9
alter vtrack acmag = 0
alter vhold  acmag = 0
alter itrack acmag = 1
alter ihold  acmag = 1
ac dec 20 10 1e9

* split columns
let track_v1_re = real(ac1.v(x1))
let track_v1_im = imag(ac1.v(x1))
let track_i1_re = real(ac1.i(vtrack))
let track_i1_im = imag(ac1.i(vtrack))
let track_v2_re = real(v(x1))
let track_v2_im = imag(v(x1))
let track_i2_re = real(i(vtrack))
let track_i2_im = imag(i(vtrack))
let hold_v1_re  = real(ac1.v(x2))
let hold_v1_im  = imag(ac1.v(x2))
let hold_i1_re  = real(ac1.i(vhold))
let hold_i1_im  = imag(ac1.i(vhold))
let hold_v2_re  = real(v(x2))
let hold_v2_im  = imag(v(x2))
let hold_i2_re  = real(i(vhold))
let hold_i2_im  = imag(i(vhold))
wrdata loop.txt track_v1_re track_v1_im track_i1_re track_i1_im track_v2_re track_v2_im track_i2_re track_i2_im hold_v1_re hold_v1_im hold_i1_re hold_i1_im hold_v2_re hold_v2_im hold_i2_re hold_i2_im
.endc
.end
