4-bit ripple carry adders of FA_X1 and CMOS_FA_X1
* ------------------------------------------------------------------------------
* adders.sp    Carry delay and total power of the block's adders
* ------------------------------------------------------------------------------
* Written by study/benches.py; make study-benches rewrites it.

* The two adders of block adder4, rebuilt from their cells without the
* block's routing, each on its own supply, with 20 fF on each sum and
* on the carry out. All nine inputs are random for
* 50 cycles, which give the power; then A = 0101 and B = 1010 make
* every bit propagate, and CIN rises and falls once for the carry delay.

.csparam supply = {vdd}
VSS vss 0 0

VA0 in_a0 0 pwl(0 {vdd} 10n {vdd} 11n 0 40n 0 41n {vdd} 60n {vdd} 61n 0 80n 0
+ 81n {vdd} 90n {vdd} 91n 0 120n 0 121n {vdd} 160n {vdd} 161n 0 170n 0
+ 171n {vdd} 200n {vdd} 201n 0 210n 0 211n {vdd} 270n {vdd} 271n 0 280n 0
+ 281n {vdd} 290n {vdd} 291n 0 300n 0 301n {vdd} 330n {vdd} 331n 0 340n 0
+ 341n {vdd} 370n {vdd} 371n 0 380n 0 381n {vdd} 390n {vdd} 391n 0 400n 0
+ 401n {vdd} 430n {vdd} 431n 0 450n 0 451n {vdd} 460n {vdd} 461n 0 480n 0
+ 481n {vdd})
VA1 in_a1 0 pwl(0 {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 50n {vdd} 51n 0 60n 0
+ 61n {vdd} 70n {vdd} 71n 0 100n 0 101n {vdd} 110n {vdd} 111n 0 120n 0
+ 121n {vdd} 140n {vdd} 141n 0 160n 0 161n {vdd} 180n {vdd} 181n 0 190n 0
+ 191n {vdd} 220n {vdd} 221n 0 230n 0 231n {vdd} 240n {vdd} 241n 0 260n 0
+ 261n {vdd} 270n {vdd} 271n 0 320n 0 321n {vdd} 330n {vdd} 331n 0 350n 0
+ 351n {vdd} 360n {vdd} 361n 0 390n 0 391n {vdd} 410n {vdd} 411n 0 450n 0
+ 451n {vdd} 500n {vdd} 501n 0)
VA2 in_a2 0 pwl(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0 50n 0 51n {vdd} 70n {vdd}
+ 71n 0 80n 0 81n {vdd} 110n {vdd} 111n 0 120n 0 121n {vdd} 130n {vdd}
+ 131n 0 150n 0 151n {vdd} 180n {vdd} 181n 0 210n 0 211n {vdd} 220n {vdd}
+ 221n 0 230n 0 231n {vdd} 240n {vdd} 241n 0 250n 0 251n {vdd} 260n {vdd}
+ 261n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 370n {vdd}
+ 371n 0 400n 0 401n {vdd} 440n {vdd} 441n 0 450n 0 451n {vdd} 480n {vdd}
+ 481n 0 500n 0 501n {vdd})
VA3 in_a3 0 pwl(0 0 50n 0 51n {vdd} 70n {vdd} 71n 0 120n 0 121n {vdd} 130n {vdd}
+ 131n 0 150n 0 151n {vdd} 160n {vdd} 161n 0 170n 0 171n {vdd} 200n {vdd}
+ 201n 0 210n 0 211n {vdd} 230n {vdd} 231n 0 260n 0 261n {vdd} 290n {vdd}
+ 291n 0 300n 0 301n {vdd} 320n {vdd} 321n 0 340n 0 341n {vdd} 350n {vdd}
+ 351n 0 390n 0 391n {vdd} 400n {vdd} 401n 0 420n 0 421n {vdd} 430n {vdd}
+ 431n 0 440n 0 441n {vdd} 450n {vdd} 451n 0 470n 0 471n {vdd} 490n {vdd}
+ 491n 0)
VB0 in_b0 0 pwl(0 0 10n 0 11n {vdd} 30n {vdd} 31n 0 40n 0 41n {vdd} 50n {vdd}
+ 51n 0 70n 0 71n {vdd} 80n {vdd} 81n 0 120n 0 121n {vdd} 140n {vdd}
+ 141n 0 150n 0 151n {vdd} 210n {vdd} 211n 0 220n 0 221n {vdd} 230n {vdd}
+ 231n 0 240n 0 241n {vdd} 280n {vdd} 281n 0 310n 0 311n {vdd} 320n {vdd}
+ 321n 0 330n 0 331n {vdd} 350n {vdd} 351n 0 380n 0 381n {vdd} 400n {vdd}
+ 401n 0 420n 0 421n {vdd} 450n {vdd} 451n 0 460n 0 461n {vdd} 470n {vdd}
+ 471n 0)
VB1 in_b1 0 pwl(0 0 40n 0 41n {vdd} 70n {vdd} 71n 0 110n 0 111n {vdd} 120n {vdd}
+ 121n 0 130n 0 131n {vdd} 140n {vdd} 141n 0 180n 0 181n {vdd} 190n {vdd}
+ 191n 0 220n 0 221n {vdd} 230n {vdd} 231n 0 240n 0 241n {vdd} 250n {vdd}
+ 251n 0 260n 0 261n {vdd} 290n {vdd} 291n 0 300n 0 301n {vdd} 310n {vdd}
+ 311n 0 330n 0 331n {vdd} 340n {vdd} 341n 0 390n 0 391n {vdd} 410n {vdd}
+ 411n 0 420n 0 421n {vdd} 440n {vdd} 441n 0 460n 0 461n {vdd} 470n {vdd}
+ 471n 0 500n 0 501n {vdd})
VB2 in_b2 0 pwl(0 0 30n 0 31n {vdd} 50n {vdd} 51n 0 70n 0 71n {vdd} 100n {vdd}
+ 101n 0 110n 0 111n {vdd} 120n {vdd} 121n 0 170n 0 171n {vdd} 180n {vdd}
+ 181n 0 230n 0 231n {vdd} 240n {vdd} 241n 0 250n 0 251n {vdd} 280n {vdd}
+ 281n 0 290n 0 291n {vdd} 300n {vdd} 301n 0 310n 0 311n {vdd} 320n {vdd}
+ 321n 0 340n 0 341n {vdd} 350n {vdd} 351n 0 370n 0 371n {vdd} 420n {vdd}
+ 421n 0 430n 0 431n {vdd} 450n {vdd} 451n 0 460n 0 461n {vdd} 490n {vdd}
+ 491n 0)
VB3 in_b3 0 pwl(0 {vdd} 10n {vdd} 11n 0 40n 0 41n {vdd} 50n {vdd} 51n 0 60n 0
+ 61n {vdd} 100n {vdd} 101n 0 110n 0 111n {vdd} 150n {vdd} 151n 0 170n 0
+ 171n {vdd} 180n {vdd} 181n 0 190n 0 191n {vdd} 200n {vdd} 201n 0 210n 0
+ 211n {vdd} 220n {vdd} 221n 0 250n 0 251n {vdd} 320n {vdd} 321n 0 340n 0
+ 341n {vdd} 360n {vdd} 361n 0 380n 0 381n {vdd} 390n {vdd} 391n 0 410n 0
+ 411n {vdd} 420n {vdd} 421n 0 430n 0 431n {vdd} 460n {vdd} 461n 0 490n 0
+ 491n {vdd})
VCIN in_cin 0 pwl(0 {vdd} 20n {vdd} 21n 0 40n 0 41n {vdd} 50n {vdd} 51n 0 60n 0
+ 61n {vdd} 70n {vdd} 71n 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0
+ 141n {vdd} 160n {vdd} 161n 0 170n 0 171n {vdd} 190n {vdd} 191n 0 200n 0
+ 201n {vdd} 230n {vdd} 231n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 280n 0
+ 281n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 320n {vdd} 321n 0 330n 0
+ 331n {vdd} 350n {vdd} 351n 0 400n 0 401n {vdd} 410n {vdd} 411n 0 480n 0
+ 481n {vdd} 500n {vdd} 501n 0 550n 0 551n {vdd} 600n {vdd} 601n 0)

VDD_spl vdd_spl 0 {vdd}
Xspl0 in_a0 in_b0 in_cin spl_s0 spl_c1 vdd_spl vss FA_X1
CS0_spl spl_s0 0 20f
Xspl1 in_a1 in_b1 spl_c1 spl_s1 spl_c2 vdd_spl vss FA_X1
CS1_spl spl_s1 0 20f
Xspl2 in_a2 in_b2 spl_c2 spl_s2 spl_c3 vdd_spl vss FA_X1
CS2_spl spl_s2 0 20f
Xspl3 in_a3 in_b3 spl_c3 spl_s3 spl_cout vdd_spl vss FA_X1
CS3_spl spl_s3 0 20f
CCOUT_spl spl_cout 0 20f

VDD_cmos vdd_cmos 0 {vdd}
Xcmos0 in_a0 in_b0 in_cin cmos_s0 cmos_c1 vdd_cmos vss CMOS_FA_X1
CS0_cmos cmos_s0 0 20f
Xcmos1 in_a1 in_b1 cmos_c1 cmos_s1 cmos_c2 vdd_cmos vss CMOS_FA_X1
CS1_cmos cmos_s1 0 20f
Xcmos2 in_a2 in_b2 cmos_c2 cmos_s2 cmos_c3 vdd_cmos vss CMOS_FA_X1
CS2_cmos cmos_s2 0 20f
Xcmos3 in_a3 in_b3 cmos_c3 cmos_s3 cmos_cout vdd_cmos vss CMOS_FA_X1
CS3_cmos cmos_s3 0 20f
CCOUT_cmos cmos_cout 0 20f

* ----------------------------------------------------------- analysis ---

.control
set num_threads=1
tran 0.1n 650n 0 0.1n
let half = supply / 2
meas tran d_spl_rise trig at=550.5n targ v(spl_cout) val=$&half td=550n rise=1
meas tran d_spl_fall trig at=600.5n targ v(spl_cout) val=$&half td=600n fall=1
let d_spl = d_spl_rise
if d_spl_fall > d_spl
let d_spl = d_spl_fall
end
let dn_spl = d_spl * 1e9
let dr_spl = d_spl_rise * 1e9
let df_spl = d_spl_fall * 1e9
echo "spl_delay = $&dn_spl"
echo "spl_delay_rise = $&dr_spl"
echo "spl_delay_fall = $&df_spl"
meas tran i_spl avg i(vdd_spl) from=0n to=500n
let p_spl = -i_spl * supply * 1e6
let e_spl = p_spl * dn_spl
echo "spl_power = $&p_spl"
echo "spl_pdp = $&e_spl"
meas tran d_cmos_rise trig at=550.5n targ v(cmos_cout) val=$&half td=550n rise=1
meas tran d_cmos_fall trig at=600.5n targ v(cmos_cout) val=$&half td=600n fall=1
let d_cmos = d_cmos_rise
if d_cmos_fall > d_cmos
let d_cmos = d_cmos_fall
end
let dn_cmos = d_cmos * 1e9
let dr_cmos = d_cmos_rise * 1e9
let df_cmos = d_cmos_fall * 1e9
echo "cmos_delay = $&dn_cmos"
echo "cmos_delay_rise = $&dr_cmos"
echo "cmos_delay_fall = $&df_cmos"
meas tran i_cmos avg i(vdd_cmos) from=0n to=500n
let p_cmos = -i_cmos * supply * 1e6
let e_cmos = p_cmos * dn_cmos
echo "cmos_power = $&p_cmos"
echo "cmos_pdp = $&e_cmos"
.endc

.end
