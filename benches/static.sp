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

* -------------------------------------------------------------- analysis ---

.control
set num_threads=1
tran 0.1n $&tto

* INV_RA_X1
meas tran iavg_inv_ra_x1_a1 avg i(vdd_inv_ra_x1_a1) from=$&tfrom to=$&tto
let worst = -iavg_inv_ra_x1_a1 * 1e12
echo "INV_RA_X1 = $&worst"
.endc

.end
