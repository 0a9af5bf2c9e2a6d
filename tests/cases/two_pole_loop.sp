two-pole loop with a loaded break, for the stability post
* loop gain 1000 x 100k / (100k + 100k) = 500, poles at 1 kHz and 1 MHz

* forward side: its input resistance loads the return side
rin forward 0 100k
g1 first 0 forward 0 1m
r1 first 0 100k
c1 first 0 1.5915494e-9
g2 0 second first 0 1m
r2 second 0 10k
c2 second 0 1.5915494e-11

* return side: unity buffer with 100 kohm output resistance
e1 buffer 0 second 0 1
rout buffer return 100k

* probe as in the stability bench
vreturn probe return dc 0
vinject forward probe dc 0 ac 1
iinject 0 probe dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let return_v_re = real(v(probe))
let return_v_im = imag(v(probe))
let forward_v_re = real(v(forward))
let forward_v_im = imag(v(forward))
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1 1g
let return_v_re = ac1.return_v_re
let return_v_im = ac1.return_v_im
let forward_v_re = ac1.forward_v_re
let forward_v_im = ac1.forward_v_im
let return_i_re = real(i(vreturn))
let return_i_im = imag(i(vreturn))
let forward_i_re = -real(i(vinject))
let forward_i_im = -imag(i(vinject))
wrdata stability.dat return_v_re return_v_im forward_v_re forward_v_im return_i_re return_i_im forward_i_re forward_i_im
.endc
.end
