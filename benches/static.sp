static supply current of the SPL cells after the last input edge
* ------------------------------------------------------------------------------
* static.sp    Cell supply current 50 ns after the last edge
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- timing ---

.param   tedge = 1n
.param   tlast = 11n
.csparam tfrom = {tlast + 50n}
.csparam tto   = {tlast + 70n}

VSS vss 0 0

* ----------------------------------------------------------------- cells ---
* One instance and one supply source for each input state, so that every
* current is that of one cell alone. Every input edge ends at tlast.

* INV_RA_X1, A rising
VDD_INV_RA_X1_A1 vdd_inv_ra_x1_a1 0 {vdd}
VA_INV_RA_X1_A1  a_inv_ra_x1_a1   0 pwl(0 0 {tlast - tedge} 0 {tlast} {vdd})
XINV_RA_X1_A1    a_inv_ra_x1_a1 y_inv_ra_x1_a1 vdd_inv_ra_x1_a1 vss INV_RA_X1

* XOR2_X1, A = B, so X is driven high through MNB (both low) or MNA (both
* high). Each state is reached once by a last edge on A and once on B.

* A falling, B low
VDD_XOR2_X1_00A vdd_xor2_x1_00a 0 {vdd}
VA_XOR2_X1_00A  a_xor2_x1_00a   0 pwl(0 {vdd} {tlast - tedge} {vdd} {tlast} 0)
XXOR2_X1_00A    a_xor2_x1_00a vss y_xor2_x1_00a vdd_xor2_x1_00a vss XOR2_X1

* B falling, A low
VDD_XOR2_X1_00B vdd_xor2_x1_00b 0 {vdd}
VB_XOR2_X1_00B  b_xor2_x1_00b   0 pwl(0 {vdd} {tlast - tedge} {vdd} {tlast} 0)
XXOR2_X1_00B    vss b_xor2_x1_00b y_xor2_x1_00b vdd_xor2_x1_00b vss XOR2_X1

* A rising, B high
VDD_XOR2_X1_11A vdd_xor2_x1_11a 0 {vdd}
VA_XOR2_X1_11A  a_xor2_x1_11a   0 pwl(0 0 {tlast - tedge} 0 {tlast} {vdd})
VB_XOR2_X1_11A  b_xor2_x1_11a   0 {vdd}
XXOR2_X1_11A    a_xor2_x1_11a b_xor2_x1_11a y_xor2_x1_11a vdd_xor2_x1_11a vss XOR2_X1

* B rising, A high
VDD_XOR2_X1_11B vdd_xor2_x1_11b 0 {vdd}
VA_XOR2_X1_11B  a_xor2_x1_11b   0 {vdd}
VB_XOR2_X1_11B  b_xor2_x1_11b   0 pwl(0 0 {tlast - tedge} 0 {tlast} {vdd})
XXOR2_X1_11B    a_xor2_x1_11b b_xor2_x1_11b y_xor2_x1_11b vdd_xor2_x1_11b vss XOR2_X1

* -------------------------------------------------------------- analysis ---

.control
set num_threads=1
tran 0.1n $&tto

* INV_RA_X1
meas tran iavg_inv_ra_x1_a1 avg i(vdd_inv_ra_x1_a1) from=$&tfrom to=$&tto
let worst = -iavg_inv_ra_x1_a1 * 1e12
echo "INV_RA_X1 = $&worst"

* XOR2_X1, worst magnitude of the four, as a running (a + b + |a - b|) / 2
meas tran iavg_xor2_x1_00a avg i(vdd_xor2_x1_00a) from=$&tfrom to=$&tto
meas tran iavg_xor2_x1_00b avg i(vdd_xor2_x1_00b) from=$&tfrom to=$&tto
meas tran iavg_xor2_x1_11a avg i(vdd_xor2_x1_11a) from=$&tfrom to=$&tto
meas tran iavg_xor2_x1_11b avg i(vdd_xor2_x1_11b) from=$&tfrom to=$&tto
let worst = abs(iavg_xor2_x1_00a)
let worst = (worst + abs(iavg_xor2_x1_00b) + abs(worst - abs(iavg_xor2_x1_00b))) / 2
let worst = (worst + abs(iavg_xor2_x1_11a) + abs(worst - abs(iavg_xor2_x1_11a))) / 2
let worst = (worst + abs(iavg_xor2_x1_11b) + abs(worst - abs(iavg_xor2_x1_11b))) / 2
let worst = worst * 1e12
echo "XOR2_X1 = $&worst"
.endc

.end
