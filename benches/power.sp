power of the spl13hv logic cells at random inputs
* ------------------------------------------------------------------------------
* power.sp    Cell supply power at activity 0.5, 100 MHz
* ------------------------------------------------------------------------------
* Written by spl/power.py (seed 20261220); make power-bench rewrites it.
* Each output is loaded by 1, 4 or 10 INV_RA_X1 inputs (4.08827 fF each, from
* the typical Liberty) behind 100 um of Metal2 (16.91 fF). Inputs
* toggle with chance 0.5 at each 10 ns cycle boundary, with 1 ns edges.

.csparam supply = {vdd}
VSS vss 0 0

* ------------------------------------------------------------- inputs ---

VA in_a 0 pwl(0 {vdd} 20n {vdd} 21n 0 30n 0 31n {vdd} 40n {vdd} 41n 0 90n 0
+ 91n {vdd} 120n {vdd} 121n 0 150n 0 151n {vdd} 160n {vdd} 161n 0 220n 0
+ 221n {vdd} 280n {vdd} 281n 0 290n 0 291n {vdd} 320n {vdd} 321n 0 330n 0
+ 331n {vdd} 370n {vdd} 371n 0 410n 0 411n {vdd} 470n {vdd} 471n 0 480n 0
+ 481n {vdd} 490n {vdd} 491n 0 510n 0 511n {vdd} 520n {vdd} 521n 0 540n 0
+ 541n {vdd} 550n {vdd} 551n 0 580n 0 581n {vdd} 590n {vdd} 591n 0 610n 0
+ 611n {vdd} 620n {vdd} 621n 0 630n 0 631n {vdd} 660n {vdd} 661n 0 680n 0
+ 681n {vdd} 690n {vdd} 691n 0 700n 0 701n {vdd} 730n {vdd} 731n 0 750n 0
+ 751n {vdd} 760n {vdd} 761n 0 770n 0 771n {vdd} 790n {vdd} 791n 0 820n 0
+ 821n {vdd} 830n {vdd} 831n 0 850n 0 851n {vdd} 860n {vdd} 861n 0 870n 0
+ 871n {vdd} 890n {vdd} 891n 0 900n 0 901n {vdd} 930n {vdd} 931n 0 940n 0
+ 941n {vdd} 950n {vdd} 951n 0 960n 0 961n {vdd} 970n {vdd} 971n 0 990n 0
+ 991n {vdd} 1010n {vdd} 1011n 0 1040n 0 1041n {vdd} 1050n {vdd} 1051n 0 1060n 0
+ 1061n {vdd} 1070n {vdd} 1071n 0 1090n 0 1091n {vdd} 1110n {vdd} 1111n 0 1140n 0
+ 1141n {vdd} 1210n {vdd} 1211n 0 1220n 0 1221n {vdd} 1230n {vdd} 1231n 0 1270n 0
+ 1271n {vdd} 1310n {vdd} 1311n 0 1330n 0 1331n {vdd} 1360n {vdd} 1361n 0 1370n 0
+ 1371n {vdd} 1400n {vdd} 1401n 0 1410n 0 1411n {vdd} 1420n {vdd} 1421n 0 1430n 0
+ 1431n {vdd} 1440n {vdd} 1441n 0 1450n 0 1451n {vdd} 1460n {vdd} 1461n 0 1480n 0
+ 1481n {vdd} 1490n {vdd} 1491n 0 1520n 0 1521n {vdd} 1530n {vdd} 1531n 0 1540n 0
+ 1541n {vdd} 1550n {vdd} 1551n 0 1560n 0 1561n {vdd} 1580n {vdd} 1581n 0 1600n 0
+ 1601n {vdd} 1650n {vdd} 1651n 0 1690n 0 1691n {vdd} 1700n {vdd} 1701n 0 1710n 0
+ 1711n {vdd} 1720n {vdd} 1721n 0 1730n 0 1731n {vdd} 1750n {vdd} 1751n 0 1760n 0
+ 1761n {vdd} 1770n {vdd} 1771n 0 1780n 0 1781n {vdd} 1790n {vdd} 1791n 0 1800n 0
+ 1801n {vdd} 1810n {vdd} 1811n 0 1830n 0 1831n {vdd} 1850n {vdd} 1851n 0 1880n 0
+ 1881n {vdd} 1890n {vdd} 1891n 0 1950n 0 1951n {vdd} 1960n {vdd} 1961n 0 1990n 0
+ 1991n {vdd})
* A: 100 toggles in 200 cycles
VB in_b 0 pwl(0 0 20n 0 21n {vdd} 40n {vdd} 41n 0 60n 0 61n {vdd} 70n {vdd}
+ 71n 0 90n 0 91n {vdd} 110n {vdd} 111n 0 120n 0 121n {vdd} 140n {vdd}
+ 141n 0 160n 0 161n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd} 240n {vdd}
+ 241n 0 280n 0 281n {vdd} 310n {vdd} 311n 0 320n 0 321n {vdd} 330n {vdd}
+ 331n 0 340n 0 341n {vdd} 350n {vdd} 351n 0 360n 0 361n {vdd} 440n {vdd}
+ 441n 0 450n 0 451n {vdd} 460n {vdd} 461n 0 470n 0 471n {vdd} 480n {vdd}
+ 481n 0 510n 0 511n {vdd} 520n {vdd} 521n 0 530n 0 531n {vdd} 540n {vdd}
+ 541n 0 550n 0 551n {vdd} 580n {vdd} 581n 0 620n 0 621n {vdd} 640n {vdd}
+ 641n 0 650n 0 651n {vdd} 660n {vdd} 661n 0 700n 0 701n {vdd} 730n {vdd}
+ 731n 0 750n 0 751n {vdd} 760n {vdd} 761n 0 770n 0 771n {vdd} 780n {vdd}
+ 781n 0 790n 0 791n {vdd} 800n {vdd} 801n 0 810n 0 811n {vdd} 820n {vdd}
+ 821n 0 830n 0 831n {vdd} 850n {vdd} 851n 0 860n 0 861n {vdd} 870n {vdd}
+ 871n 0 880n 0 881n {vdd} 900n {vdd} 901n 0 910n 0 911n {vdd} 930n {vdd}
+ 931n 0 960n 0 961n {vdd} 1030n {vdd} 1031n 0 1050n 0 1051n {vdd} 1080n {vdd}
+ 1081n 0 1090n 0 1091n {vdd} 1110n {vdd} 1111n 0 1170n 0 1171n {vdd} 1180n {vdd}
+ 1181n 0 1190n 0 1191n {vdd} 1220n {vdd} 1221n 0 1230n 0 1231n {vdd} 1250n {vdd}
+ 1251n 0 1270n 0 1271n {vdd} 1280n {vdd} 1281n 0 1290n 0 1291n {vdd} 1320n {vdd}
+ 1321n 0 1370n 0 1371n {vdd} 1430n {vdd} 1431n 0 1450n 0 1451n {vdd} 1480n {vdd}
+ 1481n 0 1500n 0 1501n {vdd} 1510n {vdd} 1511n 0 1540n 0 1541n {vdd} 1550n {vdd}
+ 1551n 0 1570n 0 1571n {vdd} 1590n {vdd} 1591n 0 1610n 0 1611n {vdd} 1620n {vdd}
+ 1621n 0 1680n 0 1681n {vdd} 1700n {vdd} 1701n 0 1710n 0 1711n {vdd} 1720n {vdd}
+ 1721n 0 1740n 0 1741n {vdd} 1750n {vdd} 1751n 0 1770n 0 1771n {vdd} 1790n {vdd}
+ 1791n 0 1810n 0 1811n {vdd} 1830n {vdd} 1831n 0 1840n 0 1841n {vdd} 1850n {vdd}
+ 1851n 0 1860n 0 1861n {vdd} 1880n {vdd} 1881n 0 1890n 0 1891n {vdd} 1900n {vdd}
+ 1901n 0 1910n 0 1911n {vdd} 1930n {vdd} 1931n 0 1940n 0 1941n {vdd} 1970n {vdd}
+ 1971n 0)
* B: 100 toggles in 200 cycles
VCI in_ci 0 pwl(0 0 30n 0 31n {vdd} 40n {vdd} 41n 0 50n 0 51n {vdd} 60n {vdd}
+ 61n 0 80n 0 81n {vdd} 140n {vdd} 141n 0 160n 0 161n {vdd} 200n {vdd}
+ 201n 0 220n 0 221n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd} 310n {vdd}
+ 311n 0 320n 0 321n {vdd} 330n {vdd} 331n 0 350n 0 351n {vdd} 380n {vdd}
+ 381n 0 400n 0 401n {vdd} 410n {vdd} 411n 0 420n 0 421n {vdd} 440n {vdd}
+ 441n 0 450n 0 451n {vdd} 460n {vdd} 461n 0 470n 0 471n {vdd} 480n {vdd}
+ 481n 0 510n 0 511n {vdd} 530n {vdd} 531n 0 540n 0 541n {vdd} 580n {vdd}
+ 581n 0 590n 0 591n {vdd} 600n {vdd} 601n 0 610n 0 611n {vdd} 650n {vdd}
+ 651n 0 670n 0 671n {vdd} 690n {vdd} 691n 0 710n 0 711n {vdd} 760n {vdd}
+ 761n 0 780n 0 781n {vdd} 790n {vdd} 791n 0 800n 0 801n {vdd} 810n {vdd}
+ 811n 0 820n 0 821n {vdd} 830n {vdd} 831n 0 840n 0 841n {vdd} 870n {vdd}
+ 871n 0 900n 0 901n {vdd} 920n {vdd} 921n 0 930n 0 931n {vdd} 940n {vdd}
+ 941n 0 960n 0 961n {vdd} 980n {vdd} 981n 0 990n 0 991n {vdd} 1010n {vdd}
+ 1011n 0 1020n 0 1021n {vdd} 1040n {vdd} 1041n 0 1050n 0 1051n {vdd} 1080n {vdd}
+ 1081n 0 1100n 0 1101n {vdd} 1110n {vdd} 1111n 0 1130n 0 1131n {vdd} 1150n {vdd}
+ 1151n 0 1160n 0 1161n {vdd} 1180n {vdd} 1181n 0 1200n 0 1201n {vdd} 1220n {vdd}
+ 1221n 0 1230n 0 1231n {vdd} 1250n {vdd} 1251n 0 1260n 0 1261n {vdd} 1300n {vdd}
+ 1301n 0 1320n 0 1321n {vdd} 1340n {vdd} 1341n 0 1350n 0 1351n {vdd} 1370n {vdd}
+ 1371n 0 1380n 0 1381n {vdd} 1390n {vdd} 1391n 0 1400n 0 1401n {vdd} 1410n {vdd}
+ 1411n 0 1420n 0 1421n {vdd} 1430n {vdd} 1431n 0 1440n 0 1441n {vdd} 1450n {vdd}
+ 1451n 0 1470n 0 1471n {vdd} 1480n {vdd} 1481n 0 1510n 0 1511n {vdd} 1600n {vdd}
+ 1601n 0 1610n 0 1611n {vdd} 1640n {vdd} 1641n 0 1650n 0 1651n {vdd} 1660n {vdd}
+ 1661n 0 1680n 0 1681n {vdd} 1720n {vdd} 1721n 0 1730n 0 1731n {vdd} 1780n {vdd}
+ 1781n 0 1790n 0 1791n {vdd} 1800n {vdd} 1801n 0 1820n 0 1821n {vdd} 1840n {vdd}
+ 1841n 0 1850n 0 1851n {vdd} 1890n {vdd} 1891n 0 1950n 0 1951n {vdd} 1980n {vdd}
+ 1981n 0)
* CI: 100 toggles in 200 cycles

* -------------------------------------------------------------- cells ---

VDD_inv_ra_x1_fo1 vdd_inv_ra_x1_fo1 0 {vdd}
Xinv_ra_x1_fo1 in_a y_inv_ra_x1_fo1 vdd_inv_ra_x1_fo1 vss INV_RA_X1
Cy_inv_ra_x1_fo1 y_inv_ra_x1_fo1 0 21f

VDD_inv_ra_x1_fo4 vdd_inv_ra_x1_fo4 0 {vdd}
Xinv_ra_x1_fo4 in_a y_inv_ra_x1_fo4 vdd_inv_ra_x1_fo4 vss INV_RA_X1
Cy_inv_ra_x1_fo4 y_inv_ra_x1_fo4 0 33.27f

VDD_inv_ra_x1_fo10 vdd_inv_ra_x1_fo10 0 {vdd}
Xinv_ra_x1_fo10 in_a y_inv_ra_x1_fo10 vdd_inv_ra_x1_fo10 vss INV_RA_X1
Cy_inv_ra_x1_fo10 y_inv_ra_x1_fo10 0 57.79f

VDD_xor2_x1_fo1 vdd_xor2_x1_fo1 0 {vdd}
Xxor2_x1_fo1 in_a in_b y_xor2_x1_fo1 vdd_xor2_x1_fo1 vss XOR2_X1
Cy_xor2_x1_fo1 y_xor2_x1_fo1 0 21f

VDD_xor2_x1_fo4 vdd_xor2_x1_fo4 0 {vdd}
Xxor2_x1_fo4 in_a in_b y_xor2_x1_fo4 vdd_xor2_x1_fo4 vss XOR2_X1
Cy_xor2_x1_fo4 y_xor2_x1_fo4 0 33.27f

VDD_xor2_x1_fo10 vdd_xor2_x1_fo10 0 {vdd}
Xxor2_x1_fo10 in_a in_b y_xor2_x1_fo10 vdd_xor2_x1_fo10 vss XOR2_X1
Cy_xor2_x1_fo10 y_xor2_x1_fo10 0 57.79f

VDD_fa_x1_fo1 vdd_fa_x1_fo1 0 {vdd}
Xfa_x1_fo1 in_a in_b in_ci s_fa_x1_fo1 co_fa_x1_fo1 vdd_fa_x1_fo1 vss FA_X1
Cs_fa_x1_fo1 s_fa_x1_fo1 0 21f
Cco_fa_x1_fo1 co_fa_x1_fo1 0 21f

VDD_fa_x1_fo4 vdd_fa_x1_fo4 0 {vdd}
Xfa_x1_fo4 in_a in_b in_ci s_fa_x1_fo4 co_fa_x1_fo4 vdd_fa_x1_fo4 vss FA_X1
Cs_fa_x1_fo4 s_fa_x1_fo4 0 33.27f
Cco_fa_x1_fo4 co_fa_x1_fo4 0 33.27f

VDD_fa_x1_fo10 vdd_fa_x1_fo10 0 {vdd}
Xfa_x1_fo10 in_a in_b in_ci s_fa_x1_fo10 co_fa_x1_fo10 vdd_fa_x1_fo10 vss FA_X1
Cs_fa_x1_fo10 s_fa_x1_fo10 0 57.79f
Cco_fa_x1_fo10 co_fa_x1_fo10 0 57.79f

VDD_cmos_xor2_x1_fo1 vdd_cmos_xor2_x1_fo1 0 {vdd}
Xcmos_xor2_x1_fo1 in_a in_b y_cmos_xor2_x1_fo1 vdd_cmos_xor2_x1_fo1 vss CMOS_XOR2_X1
Cy_cmos_xor2_x1_fo1 y_cmos_xor2_x1_fo1 0 21f

VDD_cmos_xor2_x1_fo4 vdd_cmos_xor2_x1_fo4 0 {vdd}
Xcmos_xor2_x1_fo4 in_a in_b y_cmos_xor2_x1_fo4 vdd_cmos_xor2_x1_fo4 vss CMOS_XOR2_X1
Cy_cmos_xor2_x1_fo4 y_cmos_xor2_x1_fo4 0 33.27f

VDD_cmos_xor2_x1_fo10 vdd_cmos_xor2_x1_fo10 0 {vdd}
Xcmos_xor2_x1_fo10 in_a in_b y_cmos_xor2_x1_fo10 vdd_cmos_xor2_x1_fo10 vss CMOS_XOR2_X1
Cy_cmos_xor2_x1_fo10 y_cmos_xor2_x1_fo10 0 57.79f

VDD_cmos_fa_x1_fo1 vdd_cmos_fa_x1_fo1 0 {vdd}
Xcmos_fa_x1_fo1 in_a in_b in_ci s_cmos_fa_x1_fo1 co_cmos_fa_x1_fo1 vdd_cmos_fa_x1_fo1 vss CMOS_FA_X1
Cs_cmos_fa_x1_fo1 s_cmos_fa_x1_fo1 0 21f
Cco_cmos_fa_x1_fo1 co_cmos_fa_x1_fo1 0 21f

VDD_cmos_fa_x1_fo4 vdd_cmos_fa_x1_fo4 0 {vdd}
Xcmos_fa_x1_fo4 in_a in_b in_ci s_cmos_fa_x1_fo4 co_cmos_fa_x1_fo4 vdd_cmos_fa_x1_fo4 vss CMOS_FA_X1
Cs_cmos_fa_x1_fo4 s_cmos_fa_x1_fo4 0 33.27f
Cco_cmos_fa_x1_fo4 co_cmos_fa_x1_fo4 0 33.27f

VDD_cmos_fa_x1_fo10 vdd_cmos_fa_x1_fo10 0 {vdd}
Xcmos_fa_x1_fo10 in_a in_b in_ci s_cmos_fa_x1_fo10 co_cmos_fa_x1_fo10 vdd_cmos_fa_x1_fo10 vss CMOS_FA_X1
Cs_cmos_fa_x1_fo10 s_cmos_fa_x1_fo10 0 57.79f
Cco_cmos_fa_x1_fo10 co_cmos_fa_x1_fo10 0 57.79f

* ----------------------------------------------------------- analysis ---

.control
set num_threads=1
tran 0.1n 2000n 0 0.1n
meas tran i_inv_ra_x1_fo1 avg i(vdd_inv_ra_x1_fo1) from=10n to=2000n
let p_inv_ra_x1_fo1 = -i_inv_ra_x1_fo1 * supply * 1e6
echo "INV_RA_X1_fo1 = $&p_inv_ra_x1_fo1"
meas tran i_inv_ra_x1_fo4 avg i(vdd_inv_ra_x1_fo4) from=10n to=2000n
let p_inv_ra_x1_fo4 = -i_inv_ra_x1_fo4 * supply * 1e6
echo "INV_RA_X1_fo4 = $&p_inv_ra_x1_fo4"
meas tran i_inv_ra_x1_fo10 avg i(vdd_inv_ra_x1_fo10) from=10n to=2000n
let p_inv_ra_x1_fo10 = -i_inv_ra_x1_fo10 * supply * 1e6
echo "INV_RA_X1_fo10 = $&p_inv_ra_x1_fo10"
meas tran i_xor2_x1_fo1 avg i(vdd_xor2_x1_fo1) from=10n to=2000n
let p_xor2_x1_fo1 = -i_xor2_x1_fo1 * supply * 1e6
echo "XOR2_X1_fo1 = $&p_xor2_x1_fo1"
meas tran i_xor2_x1_fo4 avg i(vdd_xor2_x1_fo4) from=10n to=2000n
let p_xor2_x1_fo4 = -i_xor2_x1_fo4 * supply * 1e6
echo "XOR2_X1_fo4 = $&p_xor2_x1_fo4"
meas tran i_xor2_x1_fo10 avg i(vdd_xor2_x1_fo10) from=10n to=2000n
let p_xor2_x1_fo10 = -i_xor2_x1_fo10 * supply * 1e6
echo "XOR2_X1_fo10 = $&p_xor2_x1_fo10"
meas tran i_fa_x1_fo1 avg i(vdd_fa_x1_fo1) from=10n to=2000n
let p_fa_x1_fo1 = -i_fa_x1_fo1 * supply * 1e6
echo "FA_X1_fo1 = $&p_fa_x1_fo1"
meas tran i_fa_x1_fo4 avg i(vdd_fa_x1_fo4) from=10n to=2000n
let p_fa_x1_fo4 = -i_fa_x1_fo4 * supply * 1e6
echo "FA_X1_fo4 = $&p_fa_x1_fo4"
meas tran i_fa_x1_fo10 avg i(vdd_fa_x1_fo10) from=10n to=2000n
let p_fa_x1_fo10 = -i_fa_x1_fo10 * supply * 1e6
echo "FA_X1_fo10 = $&p_fa_x1_fo10"
meas tran i_cmos_xor2_x1_fo1 avg i(vdd_cmos_xor2_x1_fo1) from=10n to=2000n
let p_cmos_xor2_x1_fo1 = -i_cmos_xor2_x1_fo1 * supply * 1e6
echo "CMOS_XOR2_X1_fo1 = $&p_cmos_xor2_x1_fo1"
meas tran i_cmos_xor2_x1_fo4 avg i(vdd_cmos_xor2_x1_fo4) from=10n to=2000n
let p_cmos_xor2_x1_fo4 = -i_cmos_xor2_x1_fo4 * supply * 1e6
echo "CMOS_XOR2_X1_fo4 = $&p_cmos_xor2_x1_fo4"
meas tran i_cmos_xor2_x1_fo10 avg i(vdd_cmos_xor2_x1_fo10) from=10n to=2000n
let p_cmos_xor2_x1_fo10 = -i_cmos_xor2_x1_fo10 * supply * 1e6
echo "CMOS_XOR2_X1_fo10 = $&p_cmos_xor2_x1_fo10"
meas tran i_cmos_fa_x1_fo1 avg i(vdd_cmos_fa_x1_fo1) from=10n to=2000n
let p_cmos_fa_x1_fo1 = -i_cmos_fa_x1_fo1 * supply * 1e6
echo "CMOS_FA_X1_fo1 = $&p_cmos_fa_x1_fo1"
meas tran i_cmos_fa_x1_fo4 avg i(vdd_cmos_fa_x1_fo4) from=10n to=2000n
let p_cmos_fa_x1_fo4 = -i_cmos_fa_x1_fo4 * supply * 1e6
echo "CMOS_FA_X1_fo4 = $&p_cmos_fa_x1_fo4"
meas tran i_cmos_fa_x1_fo10 avg i(vdd_cmos_fa_x1_fo10) from=10n to=2000n
let p_cmos_fa_x1_fo10 = -i_cmos_fa_x1_fo10 * supply * 1e6
echo "CMOS_FA_X1_fo10 = $&p_cmos_fa_x1_fo10"
.endc

.end
