* DIGHOP resistor noise check: the kit's ladder and R_vi resistors against 4kTR, and any 1/f part (run by dighop/benches/phase_noise.py)
.option sparse

* R_vi's poly and the ladder's n-diffusion, each with its own current through it
Ipoly 0 poly dc 2u ac 1
Xpoly poly 0 0 sky130_fd_pr__res_high_po w=0.69 l=1270.9
Idiff 0 diff dc 1u ac 1
Xdiff diff 0 0 sky130_fd_pr__res_generic_nd w=1 l=198.5

.control
set wr_singlescale
set wr_vecnames
option sparse
op
wrdata resistors_op.txt v(poly) v(diff)
noise v(poly) Ipoly dec 20 10 100k 1
setplot previous
wrdata poly_noise.txt all
noise v(diff) Idiff dec 20 10 100k 1
setplot previous
wrdata diff_noise.txt all
.endc
.end
