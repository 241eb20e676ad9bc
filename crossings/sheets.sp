* DIGHOP sheet resistances of the ladder's two resistor types at the corner

Vpoly poly 0 1
XRP poly 0 0 sky130_fd_pr__res_high_po w=0.69 l=100
Vndiff ndiff 0 1
XRN ndiff 0 0 sky130_fd_pr__res_generic_nd w=1 l=100

.control
op
* kit nominals, from parameters_res_nom
let poly_sheet_ratio = @xrp:rbody_model[rsh] / 325
let poly_head_ratio = @xrp:rhead_model[rsh] / 345.8312
let ndiff_sheet_ratio = @rndiff[rsh] / 120
print poly_sheet_ratio
print poly_head_ratio
print ndiff_sheet_ratio
.endc
.end
