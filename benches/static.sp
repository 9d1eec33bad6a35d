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

* FA_X1, one instance per input state A B CI, each entered by the edge that
* raises XN, SN or CON through a pass device
VDD_FA_X1_000  vdd_fa_x1_000  0 {vdd}
VA_FA_X1_000   a_fa_x1_000    0 pwl(0 {vdd} {tlast - tedge} {vdd} {tlast} 0)
VB_FA_X1_000   b_fa_x1_000    0 0
VCI_FA_X1_000  ci_fa_x1_000   0 0
XFA_X1_000     a_fa_x1_000 b_fa_x1_000 ci_fa_x1_000 s_fa_x1_000 co_fa_x1_000 vdd_fa_x1_000 vss FA_X1

VDD_FA_X1_001  vdd_fa_x1_001  0 {vdd}
VA_FA_X1_001   a_fa_x1_001    0 0
VB_FA_X1_001   b_fa_x1_001    0 pwl(0 {vdd} {tlast - tedge} {vdd} {tlast} 0)
VCI_FA_X1_001  ci_fa_x1_001   0 {vdd}
XFA_X1_001     a_fa_x1_001 b_fa_x1_001 ci_fa_x1_001 s_fa_x1_001 co_fa_x1_001 vdd_fa_x1_001 vss FA_X1

VDD_FA_X1_010  vdd_fa_x1_010  0 {vdd}
VA_FA_X1_010   a_fa_x1_010    0 0
VB_FA_X1_010   b_fa_x1_010    0 {vdd}
VCI_FA_X1_010  ci_fa_x1_010   0 pwl(0 {vdd} {tlast - tedge} {vdd} {tlast} 0)
XFA_X1_010     a_fa_x1_010 b_fa_x1_010 ci_fa_x1_010 s_fa_x1_010 co_fa_x1_010 vdd_fa_x1_010 vss FA_X1

VDD_FA_X1_011  vdd_fa_x1_011  0 {vdd}
VA_FA_X1_011   a_fa_x1_011    0 0
VB_FA_X1_011   b_fa_x1_011    0 {vdd}
VCI_FA_X1_011  ci_fa_x1_011   0 pwl(0 0 {tlast - tedge} 0 {tlast} {vdd})
XFA_X1_011     a_fa_x1_011 b_fa_x1_011 ci_fa_x1_011 s_fa_x1_011 co_fa_x1_011 vdd_fa_x1_011 vss FA_X1

VDD_FA_X1_100  vdd_fa_x1_100  0 {vdd}
VA_FA_X1_100   a_fa_x1_100    0 {vdd}
VB_FA_X1_100   b_fa_x1_100    0 0
VCI_FA_X1_100  ci_fa_x1_100   0 pwl(0 {vdd} {tlast - tedge} {vdd} {tlast} 0)
XFA_X1_100     a_fa_x1_100 b_fa_x1_100 ci_fa_x1_100 s_fa_x1_100 co_fa_x1_100 vdd_fa_x1_100 vss FA_X1

VDD_FA_X1_101  vdd_fa_x1_101  0 {vdd}
VA_FA_X1_101   a_fa_x1_101    0 {vdd}
VB_FA_X1_101   b_fa_x1_101    0 0
VCI_FA_X1_101  ci_fa_x1_101   0 pwl(0 0 {tlast - tedge} 0 {tlast} {vdd})
XFA_X1_101     a_fa_x1_101 b_fa_x1_101 ci_fa_x1_101 s_fa_x1_101 co_fa_x1_101 vdd_fa_x1_101 vss FA_X1

VDD_FA_X1_110  vdd_fa_x1_110  0 {vdd}
VA_FA_X1_110   a_fa_x1_110    0 {vdd}
VB_FA_X1_110   b_fa_x1_110    0 pwl(0 0 {tlast - tedge} 0 {tlast} {vdd})
VCI_FA_X1_110  ci_fa_x1_110   0 0
XFA_X1_110     a_fa_x1_110 b_fa_x1_110 ci_fa_x1_110 s_fa_x1_110 co_fa_x1_110 vdd_fa_x1_110 vss FA_X1

VDD_FA_X1_111  vdd_fa_x1_111  0 {vdd}
VA_FA_X1_111   a_fa_x1_111    0 {vdd}
VB_FA_X1_111   b_fa_x1_111    0 pwl(0 0 {tlast - tedge} 0 {tlast} {vdd})
VCI_FA_X1_111  ci_fa_x1_111   0 {vdd}
XFA_X1_111     a_fa_x1_111 b_fa_x1_111 ci_fa_x1_111 s_fa_x1_111 co_fa_x1_111 vdd_fa_x1_111 vss FA_X1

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

* FA_X1, each state as a magnitude
let worst = 0
foreach state 000 001 010 011 100 101 110 111
  meas tran iavg_fa_x1_$state avg i(vdd_fa_x1_$state) from=$&tfrom to=$&tto
  let current = abs(iavg_fa_x1_$state)
  if current > worst
    let worst = current
  end
end
let worst = worst * 1e12
echo "FA_X1 = $&worst"
.endc

.end
