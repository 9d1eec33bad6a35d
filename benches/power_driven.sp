driven-input power of the spl13hv logic cells at random inputs
* ------------------------------------------------------------------------------
* power_driven.sp    Cell and driver supply power at fanout 4
* ------------------------------------------------------------------------------
* Written by spl/power.py (seed 20261220); make power-bench rewrites it.
* Every input pin is driven by an INV_RA_X1 of its own from the complement of the
* stimulus of power.sp, and the drivers draw from the supply source of their cell.
* Each output is loaded by 4 INV_RA_X1 inputs (4.08827 fF each) behind
* 100 um of Metal2 (16.91 fF), as at fanout 4 in power.sp.

.csparam supply = {vdd}
VSS vss 0 0

* ------------------------------------------------------------- inputs ---

VA in_a_n 0 pwl(0 0 20n 0 21n {vdd} 30n {vdd} 31n 0 40n 0 41n {vdd} 90n {vdd}
+ 91n 0 120n 0 121n {vdd} 150n {vdd} 151n 0 160n 0 161n {vdd} 220n {vdd}
+ 221n 0 280n 0 281n {vdd} 290n {vdd} 291n 0 320n 0 321n {vdd} 330n {vdd}
+ 331n 0 370n 0 371n {vdd} 410n {vdd} 411n 0 470n 0 471n {vdd} 480n {vdd}
+ 481n 0 490n 0 491n {vdd} 510n {vdd} 511n 0 520n 0 521n {vdd} 540n {vdd}
+ 541n 0 550n 0 551n {vdd} 580n {vdd} 581n 0 590n 0 591n {vdd} 610n {vdd}
+ 611n 0 620n 0 621n {vdd} 630n {vdd} 631n 0 660n 0 661n {vdd} 680n {vdd}
+ 681n 0 690n 0 691n {vdd} 700n {vdd} 701n 0 730n 0 731n {vdd} 750n {vdd}
+ 751n 0 760n 0 761n {vdd} 770n {vdd} 771n 0 790n 0 791n {vdd} 820n {vdd}
+ 821n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 860n 0 861n {vdd} 870n {vdd}
+ 871n 0 890n 0 891n {vdd} 900n {vdd} 901n 0 930n 0 931n {vdd} 940n {vdd}
+ 941n 0 950n 0 951n {vdd} 960n {vdd} 961n 0 970n 0 971n {vdd} 990n {vdd}
+ 991n 0 1010n 0 1011n {vdd} 1040n {vdd} 1041n 0 1050n 0 1051n {vdd} 1060n {vdd}
+ 1061n 0 1070n 0 1071n {vdd} 1090n {vdd} 1091n 0 1110n 0 1111n {vdd} 1140n {vdd}
+ 1141n 0 1210n 0 1211n {vdd} 1220n {vdd} 1221n 0 1230n 0 1231n {vdd} 1270n {vdd}
+ 1271n 0 1310n 0 1311n {vdd} 1330n {vdd} 1331n 0 1360n 0 1361n {vdd} 1370n {vdd}
+ 1371n 0 1400n 0 1401n {vdd} 1410n {vdd} 1411n 0 1420n 0 1421n {vdd} 1430n {vdd}
+ 1431n 0 1440n 0 1441n {vdd} 1450n {vdd} 1451n 0 1460n 0 1461n {vdd} 1480n {vdd}
+ 1481n 0 1490n 0 1491n {vdd} 1520n {vdd} 1521n 0 1530n 0 1531n {vdd} 1540n {vdd}
+ 1541n 0 1550n 0 1551n {vdd} 1560n {vdd} 1561n 0 1580n 0 1581n {vdd} 1600n {vdd}
+ 1601n 0 1650n 0 1651n {vdd} 1690n {vdd} 1691n 0 1700n 0 1701n {vdd} 1710n {vdd}
+ 1711n 0 1720n 0 1721n {vdd} 1730n {vdd} 1731n 0 1750n 0 1751n {vdd} 1760n {vdd}
+ 1761n 0 1770n 0 1771n {vdd} 1780n {vdd} 1781n 0 1790n 0 1791n {vdd} 1800n {vdd}
+ 1801n 0 1810n 0 1811n {vdd} 1830n {vdd} 1831n 0 1850n 0 1851n {vdd} 1880n {vdd}
+ 1881n 0 1890n 0 1891n {vdd} 1950n {vdd} 1951n 0 1960n 0 1961n {vdd} 1990n {vdd}
+ 1991n 0)
* A: 100 toggles in 200 cycles
VB in_b_n 0 pwl(0 {vdd} 20n {vdd} 21n 0 40n 0 41n {vdd} 60n {vdd} 61n 0 70n 0
+ 71n {vdd} 90n {vdd} 91n 0 110n 0 111n {vdd} 120n {vdd} 121n 0 140n 0
+ 141n {vdd} 160n {vdd} 161n 0 210n 0 211n {vdd} 230n {vdd} 231n 0 240n 0
+ 241n {vdd} 280n {vdd} 281n 0 310n 0 311n {vdd} 320n {vdd} 321n 0 330n 0
+ 331n {vdd} 340n {vdd} 341n 0 350n 0 351n {vdd} 360n {vdd} 361n 0 440n 0
+ 441n {vdd} 450n {vdd} 451n 0 460n 0 461n {vdd} 470n {vdd} 471n 0 480n 0
+ 481n {vdd} 510n {vdd} 511n 0 520n 0 521n {vdd} 530n {vdd} 531n 0 540n 0
+ 541n {vdd} 550n {vdd} 551n 0 580n 0 581n {vdd} 620n {vdd} 621n 0 640n 0
+ 641n {vdd} 650n {vdd} 651n 0 660n 0 661n {vdd} 700n {vdd} 701n 0 730n 0
+ 731n {vdd} 750n {vdd} 751n 0 760n 0 761n {vdd} 770n {vdd} 771n 0 780n 0
+ 781n {vdd} 790n {vdd} 791n 0 800n 0 801n {vdd} 810n {vdd} 811n 0 820n 0
+ 821n {vdd} 830n {vdd} 831n 0 850n 0 851n {vdd} 860n {vdd} 861n 0 870n 0
+ 871n {vdd} 880n {vdd} 881n 0 900n 0 901n {vdd} 910n {vdd} 911n 0 930n 0
+ 931n {vdd} 960n {vdd} 961n 0 1030n 0 1031n {vdd} 1050n {vdd} 1051n 0 1080n 0
+ 1081n {vdd} 1090n {vdd} 1091n 0 1110n 0 1111n {vdd} 1170n {vdd} 1171n 0 1180n 0
+ 1181n {vdd} 1190n {vdd} 1191n 0 1220n 0 1221n {vdd} 1230n {vdd} 1231n 0 1250n 0
+ 1251n {vdd} 1270n {vdd} 1271n 0 1280n 0 1281n {vdd} 1290n {vdd} 1291n 0 1320n 0
+ 1321n {vdd} 1370n {vdd} 1371n 0 1430n 0 1431n {vdd} 1450n {vdd} 1451n 0 1480n 0
+ 1481n {vdd} 1500n {vdd} 1501n 0 1510n 0 1511n {vdd} 1540n {vdd} 1541n 0 1550n 0
+ 1551n {vdd} 1570n {vdd} 1571n 0 1590n 0 1591n {vdd} 1610n {vdd} 1611n 0 1620n 0
+ 1621n {vdd} 1680n {vdd} 1681n 0 1700n 0 1701n {vdd} 1710n {vdd} 1711n 0 1720n 0
+ 1721n {vdd} 1740n {vdd} 1741n 0 1750n 0 1751n {vdd} 1770n {vdd} 1771n 0 1790n 0
+ 1791n {vdd} 1810n {vdd} 1811n 0 1830n 0 1831n {vdd} 1840n {vdd} 1841n 0 1850n 0
+ 1851n {vdd} 1860n {vdd} 1861n 0 1880n 0 1881n {vdd} 1890n {vdd} 1891n 0 1900n 0
+ 1901n {vdd} 1910n {vdd} 1911n 0 1930n 0 1931n {vdd} 1940n {vdd} 1941n 0 1970n 0
+ 1971n {vdd})
* B: 100 toggles in 200 cycles
VCI in_ci_n 0 pwl(0 {vdd} 30n {vdd} 31n 0 40n 0 41n {vdd} 50n {vdd} 51n 0 60n 0
+ 61n {vdd} 80n {vdd} 81n 0 140n 0 141n {vdd} 160n {vdd} 161n 0 200n 0
+ 201n {vdd} 220n {vdd} 221n 0 270n 0 271n {vdd} 300n {vdd} 301n 0 310n 0
+ 311n {vdd} 320n {vdd} 321n 0 330n 0 331n {vdd} 350n {vdd} 351n 0 380n 0
+ 381n {vdd} 400n {vdd} 401n 0 410n 0 411n {vdd} 420n {vdd} 421n 0 440n 0
+ 441n {vdd} 450n {vdd} 451n 0 460n 0 461n {vdd} 470n {vdd} 471n 0 480n 0
+ 481n {vdd} 510n {vdd} 511n 0 530n 0 531n {vdd} 540n {vdd} 541n 0 580n 0
+ 581n {vdd} 590n {vdd} 591n 0 600n 0 601n {vdd} 610n {vdd} 611n 0 650n 0
+ 651n {vdd} 670n {vdd} 671n 0 690n 0 691n {vdd} 710n {vdd} 711n 0 760n 0
+ 761n {vdd} 780n {vdd} 781n 0 790n 0 791n {vdd} 800n {vdd} 801n 0 810n 0
+ 811n {vdd} 820n {vdd} 821n 0 830n 0 831n {vdd} 840n {vdd} 841n 0 870n 0
+ 871n {vdd} 900n {vdd} 901n 0 920n 0 921n {vdd} 930n {vdd} 931n 0 940n 0
+ 941n {vdd} 960n {vdd} 961n 0 980n 0 981n {vdd} 990n {vdd} 991n 0 1010n 0
+ 1011n {vdd} 1020n {vdd} 1021n 0 1040n 0 1041n {vdd} 1050n {vdd} 1051n 0 1080n 0
+ 1081n {vdd} 1100n {vdd} 1101n 0 1110n 0 1111n {vdd} 1130n {vdd} 1131n 0 1150n 0
+ 1151n {vdd} 1160n {vdd} 1161n 0 1180n 0 1181n {vdd} 1200n {vdd} 1201n 0 1220n 0
+ 1221n {vdd} 1230n {vdd} 1231n 0 1250n 0 1251n {vdd} 1260n {vdd} 1261n 0 1300n 0
+ 1301n {vdd} 1320n {vdd} 1321n 0 1340n 0 1341n {vdd} 1350n {vdd} 1351n 0 1370n 0
+ 1371n {vdd} 1380n {vdd} 1381n 0 1390n 0 1391n {vdd} 1400n {vdd} 1401n 0 1410n 0
+ 1411n {vdd} 1420n {vdd} 1421n 0 1430n 0 1431n {vdd} 1440n {vdd} 1441n 0 1450n 0
+ 1451n {vdd} 1470n {vdd} 1471n 0 1480n 0 1481n {vdd} 1510n {vdd} 1511n 0 1600n 0
+ 1601n {vdd} 1610n {vdd} 1611n 0 1640n 0 1641n {vdd} 1650n {vdd} 1651n 0 1660n 0
+ 1661n {vdd} 1680n {vdd} 1681n 0 1720n 0 1721n {vdd} 1730n {vdd} 1731n 0 1780n 0
+ 1781n {vdd} 1790n {vdd} 1791n 0 1800n 0 1801n {vdd} 1820n {vdd} 1821n 0 1840n 0
+ 1841n {vdd} 1850n {vdd} 1851n 0 1890n 0 1891n {vdd} 1950n {vdd} 1951n 0 1980n 0
+ 1981n {vdd})
* CI: 100 toggles in 200 cycles

* -------------------------------------------------------------- cells ---

VDD_inv_ra_x1_fo4 vdd_inv_ra_x1_fo4 0 {vdd}
Xinv_ra_x1_fo4 a_inv_ra_x1_fo4 y_inv_ra_x1_fo4 vdd_inv_ra_x1_fo4 vss INV_RA_X1
Cy_inv_ra_x1_fo4 y_inv_ra_x1_fo4 0 33.27f
Xdrive_a_inv_ra_x1_fo4 in_a_n a_inv_ra_x1_fo4 vdd_inv_ra_x1_fo4 vss INV_RA_X1

VDD_xor2_x1_fo4 vdd_xor2_x1_fo4 0 {vdd}
Xxor2_x1_fo4 a_xor2_x1_fo4 b_xor2_x1_fo4 y_xor2_x1_fo4 vdd_xor2_x1_fo4 vss XOR2_X1
Cy_xor2_x1_fo4 y_xor2_x1_fo4 0 33.27f
Xdrive_a_xor2_x1_fo4 in_a_n a_xor2_x1_fo4 vdd_xor2_x1_fo4 vss INV_RA_X1
Xdrive_b_xor2_x1_fo4 in_b_n b_xor2_x1_fo4 vdd_xor2_x1_fo4 vss INV_RA_X1

VDD_fa_x1_fo4 vdd_fa_x1_fo4 0 {vdd}
Xfa_x1_fo4 a_fa_x1_fo4 b_fa_x1_fo4 ci_fa_x1_fo4 s_fa_x1_fo4 co_fa_x1_fo4 vdd_fa_x1_fo4 vss FA_X1
Cs_fa_x1_fo4 s_fa_x1_fo4 0 33.27f
Cco_fa_x1_fo4 co_fa_x1_fo4 0 33.27f
Xdrive_a_fa_x1_fo4 in_a_n a_fa_x1_fo4 vdd_fa_x1_fo4 vss INV_RA_X1
Xdrive_b_fa_x1_fo4 in_b_n b_fa_x1_fo4 vdd_fa_x1_fo4 vss INV_RA_X1
Xdrive_ci_fa_x1_fo4 in_ci_n ci_fa_x1_fo4 vdd_fa_x1_fo4 vss INV_RA_X1

VDD_cmos_xor2_x1_fo4 vdd_cmos_xor2_x1_fo4 0 {vdd}
Xcmos_xor2_x1_fo4 a_cmos_xor2_x1_fo4 b_cmos_xor2_x1_fo4 y_cmos_xor2_x1_fo4 vdd_cmos_xor2_x1_fo4 vss CMOS_XOR2_X1
Cy_cmos_xor2_x1_fo4 y_cmos_xor2_x1_fo4 0 33.27f
Xdrive_a_cmos_xor2_x1_fo4 in_a_n a_cmos_xor2_x1_fo4 vdd_cmos_xor2_x1_fo4 vss INV_RA_X1
Xdrive_b_cmos_xor2_x1_fo4 in_b_n b_cmos_xor2_x1_fo4 vdd_cmos_xor2_x1_fo4 vss INV_RA_X1

VDD_cmos_fa_x1_fo4 vdd_cmos_fa_x1_fo4 0 {vdd}
Xcmos_fa_x1_fo4 a_cmos_fa_x1_fo4 b_cmos_fa_x1_fo4 ci_cmos_fa_x1_fo4 s_cmos_fa_x1_fo4 co_cmos_fa_x1_fo4 vdd_cmos_fa_x1_fo4 vss CMOS_FA_X1
Cs_cmos_fa_x1_fo4 s_cmos_fa_x1_fo4 0 33.27f
Cco_cmos_fa_x1_fo4 co_cmos_fa_x1_fo4 0 33.27f
Xdrive_a_cmos_fa_x1_fo4 in_a_n a_cmos_fa_x1_fo4 vdd_cmos_fa_x1_fo4 vss INV_RA_X1
Xdrive_b_cmos_fa_x1_fo4 in_b_n b_cmos_fa_x1_fo4 vdd_cmos_fa_x1_fo4 vss INV_RA_X1
Xdrive_ci_cmos_fa_x1_fo4 in_ci_n ci_cmos_fa_x1_fo4 vdd_cmos_fa_x1_fo4 vss INV_RA_X1

* ----------------------------------------------------------- analysis ---

.control
set num_threads=1
tran 0.1n 2000n 0 0.1n
meas tran i_inv_ra_x1_fo4 avg i(vdd_inv_ra_x1_fo4) from=10n to=2000n
let p_inv_ra_x1_fo4 = -i_inv_ra_x1_fo4 * supply * 1e6
echo "INV_RA_X1_fo4 = $&p_inv_ra_x1_fo4"
meas tran i_xor2_x1_fo4 avg i(vdd_xor2_x1_fo4) from=10n to=2000n
let p_xor2_x1_fo4 = -i_xor2_x1_fo4 * supply * 1e6
echo "XOR2_X1_fo4 = $&p_xor2_x1_fo4"
meas tran i_fa_x1_fo4 avg i(vdd_fa_x1_fo4) from=10n to=2000n
let p_fa_x1_fo4 = -i_fa_x1_fo4 * supply * 1e6
echo "FA_X1_fo4 = $&p_fa_x1_fo4"
meas tran i_cmos_xor2_x1_fo4 avg i(vdd_cmos_xor2_x1_fo4) from=10n to=2000n
let p_cmos_xor2_x1_fo4 = -i_cmos_xor2_x1_fo4 * supply * 1e6
echo "CMOS_XOR2_X1_fo4 = $&p_cmos_xor2_x1_fo4"
meas tran i_cmos_fa_x1_fo4 avg i(vdd_cmos_fa_x1_fo4) from=10n to=2000n
let p_cmos_fa_x1_fo4 = -i_cmos_fa_x1_fo4 * supply * 1e6
echo "CMOS_FA_X1_fo4 = $&p_cmos_fa_x1_fo4"
.endc

.end
