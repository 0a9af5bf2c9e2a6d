two loaded two-pole loops, one at each probe of the stability bench
* loop gain 1000 x 100k / (100k + 100k) = 500 in both
* gate loop: poles at 1 kHz and 100 kHz; feedback loop: poles at 1 kHz and 1 MHz

* gate loop, forward side loading the return side
rgate_in gate 0 100k
ggate1 gate_first 0 gate 0 1m
rgate1 gate_first 0 100k
cgate1 gate_first 0 1.5915494e-9
ggate2 0 gate_second gate_first 0 1m
rgate2 gate_second 0 10k
cgate2 gate_second 0 1.5915494e-10
egate gate_buffer 0 gate_second 0 1
rgate_out gate_buffer drive 100k

* feedback loop
rfb_in fb_in 0 100k
gfb1 fb_first 0 fb_in 0 1m
rfb1 fb_first 0 100k
cfb1 fb_first 0 1.5915494e-9
gfb2 0 fb_second fb_first 0 1m
rfb2 fb_second 0 10k
cfb2 fb_second 0 1.5915494e-11
efb fb_buffer 0 fb_second 0 1
rfb_out fb_buffer fb_tap 100k

* probes as in the stability bench
vgate_return gate_probe drive dc 0
vgate_inject gate gate_probe dc 0 ac 0
igate_inject 0 gate_probe dc 0 ac 0
vfb_return fb_probe fb_tap dc 0
vfb_inject fb_in fb_probe dc 0 ac 0
ifb_inject 0 fb_probe dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vgate_inject acmag = 1
ac dec 20 1 1g
let gate_return_v_re = real(v(gate_probe))
let gate_return_v_im = imag(v(gate_probe))
let gate_forward_v_re = real(v(gate))
let gate_forward_v_im = imag(v(gate))
alter vgate_inject acmag = 0
alter igate_inject acmag = 1
ac dec 20 1 1g
let gate_return_i_re = real(i(vgate_return))
let gate_return_i_im = imag(i(vgate_return))
let gate_forward_i_re = -real(i(vgate_inject))
let gate_forward_i_im = -imag(i(vgate_inject))
alter igate_inject acmag = 0
alter vfb_inject acmag = 1
ac dec 20 1 1g
let fb_return_v_re = real(v(fb_probe))
let fb_return_v_im = imag(v(fb_probe))
let fb_forward_v_re = real(v(fb_in))
let fb_forward_v_im = imag(v(fb_in))
alter vfb_inject acmag = 0
alter ifb_inject acmag = 1
ac dec 20 1 1g
let fb_return_i_re = real(i(vfb_return))
let fb_return_i_im = imag(i(vfb_return))
let fb_forward_i_re = -real(i(vfb_inject))
let fb_forward_i_im = -imag(i(vfb_inject))
let gate_return_v_re = ac1.gate_return_v_re
let gate_return_v_im = ac1.gate_return_v_im
let gate_forward_v_re = ac1.gate_forward_v_re
let gate_forward_v_im = ac1.gate_forward_v_im
let gate_return_i_re = ac2.gate_return_i_re
let gate_return_i_im = ac2.gate_return_i_im
let gate_forward_i_re = ac2.gate_forward_i_re
let gate_forward_i_im = ac2.gate_forward_i_im
let fb_return_v_re = ac3.fb_return_v_re
let fb_return_v_im = ac3.fb_return_v_im
let fb_forward_v_re = ac3.fb_forward_v_re
let fb_forward_v_im = ac3.fb_forward_v_im
wrdata stability.dat gate_return_v_re gate_return_v_im gate_forward_v_re gate_forward_v_im gate_return_i_re gate_return_i_im gate_forward_i_re gate_forward_i_im fb_return_v_re fb_return_v_im fb_forward_v_re fb_forward_v_im fb_return_i_re fb_return_i_im fb_forward_i_re fb_forward_i_im
.endc
.end
