60-stage pass transistor chain, a buffer every 10, one supply
* ------------------------------------------------------------------------------
* chain_k10_single.sp    Power and delay of 60 pass devices and their buffers
* ------------------------------------------------------------------------------
* Written by study/benches.py; make study-benches rewrites it.

* 60 series pass NMOS with their gates at VDD, driven by an INV_RA_X1 on
* the chain's supply and loaded by four INV_RA_X1 inputs, with a buffer
* after every 10 and a restoring inverter at VDD at the end. The
* buffers are restoring inverters (inverter and keeper) at VDD.
* Devices take the sizes of INV_RA_X1's schematic (pass device, restoring
* inverter, keeper), with the kit's schematic junction estimates and no
* wiring. Power counts the chain's own supplies, driver included, averaged
* over 20 random cycles; delay is taken on one rising and one falling
* input edge after them.

.csparam supply = {vdd}
.csparam low_supply = {vddl}
VSS vss 0 0
VGATE vdd_gate 0 {vdd}
VLOAD vdd_load 0 {vdd}
VIN in 0 pwl(0 {vdd} 10n {vdd} 11n 0 30n 0 31n {vdd} 40n {vdd} 41n 0 60n 0
+ 61n {vdd} 70n {vdd} 71n 0 110n 0 111n {vdd} 140n {vdd} 141n 0 150n 0
+ 151n {vdd} 160n {vdd} 161n 0 190n 0 191n {vdd} 200n {vdd} 201n 0 230n 0
+ 231n {vdd} 260n {vdd} 261n 0)

* chain_k10_single: a buffer after every 10 pass devices, restoring inverters at VDD
VDD_chain_k10_single vdd_chain_k10_single 0 {vdd}
XDRV_chain_k10_single in chain_k10_single_0 vdd_chain_k10_single vss INV_RA_X1
XP1_chain_k10_single chain_k10_single_0 vdd_gate chain_k10_single_p1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP2_chain_k10_single chain_k10_single_p1 vdd_gate chain_k10_single_p2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP3_chain_k10_single chain_k10_single_p2 vdd_gate chain_k10_single_p3 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP4_chain_k10_single chain_k10_single_p3 vdd_gate chain_k10_single_p4 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP5_chain_k10_single chain_k10_single_p4 vdd_gate chain_k10_single_p5 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP6_chain_k10_single chain_k10_single_p5 vdd_gate chain_k10_single_p6 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP7_chain_k10_single chain_k10_single_p6 vdd_gate chain_k10_single_p7 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP8_chain_k10_single chain_k10_single_p7 vdd_gate chain_k10_single_p8 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP9_chain_k10_single chain_k10_single_p8 vdd_gate chain_k10_single_p9 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP10_chain_k10_single chain_k10_single_p9 vdd_gate chain_k10_single_p10 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XN10_chain_k10_single chain_k10_single_10 chain_k10_single_p10 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XQ10_chain_k10_single chain_k10_single_10 chain_k10_single_p10 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=1u l=0.4u ng=1
XK10_chain_k10_single chain_k10_single_p10 chain_k10_single_10 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=0.3u l=1u ng=1
XP11_chain_k10_single chain_k10_single_10 vdd_gate chain_k10_single_p11 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP12_chain_k10_single chain_k10_single_p11 vdd_gate chain_k10_single_p12 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP13_chain_k10_single chain_k10_single_p12 vdd_gate chain_k10_single_p13 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP14_chain_k10_single chain_k10_single_p13 vdd_gate chain_k10_single_p14 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP15_chain_k10_single chain_k10_single_p14 vdd_gate chain_k10_single_p15 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP16_chain_k10_single chain_k10_single_p15 vdd_gate chain_k10_single_p16 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP17_chain_k10_single chain_k10_single_p16 vdd_gate chain_k10_single_p17 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP18_chain_k10_single chain_k10_single_p17 vdd_gate chain_k10_single_p18 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP19_chain_k10_single chain_k10_single_p18 vdd_gate chain_k10_single_p19 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP20_chain_k10_single chain_k10_single_p19 vdd_gate chain_k10_single_p20 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XN20_chain_k10_single chain_k10_single_20 chain_k10_single_p20 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XQ20_chain_k10_single chain_k10_single_20 chain_k10_single_p20 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=1u l=0.4u ng=1
XK20_chain_k10_single chain_k10_single_p20 chain_k10_single_20 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=0.3u l=1u ng=1
XP21_chain_k10_single chain_k10_single_20 vdd_gate chain_k10_single_p21 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP22_chain_k10_single chain_k10_single_p21 vdd_gate chain_k10_single_p22 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP23_chain_k10_single chain_k10_single_p22 vdd_gate chain_k10_single_p23 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP24_chain_k10_single chain_k10_single_p23 vdd_gate chain_k10_single_p24 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP25_chain_k10_single chain_k10_single_p24 vdd_gate chain_k10_single_p25 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP26_chain_k10_single chain_k10_single_p25 vdd_gate chain_k10_single_p26 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP27_chain_k10_single chain_k10_single_p26 vdd_gate chain_k10_single_p27 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP28_chain_k10_single chain_k10_single_p27 vdd_gate chain_k10_single_p28 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP29_chain_k10_single chain_k10_single_p28 vdd_gate chain_k10_single_p29 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP30_chain_k10_single chain_k10_single_p29 vdd_gate chain_k10_single_p30 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XN30_chain_k10_single chain_k10_single_30 chain_k10_single_p30 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XQ30_chain_k10_single chain_k10_single_30 chain_k10_single_p30 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=1u l=0.4u ng=1
XK30_chain_k10_single chain_k10_single_p30 chain_k10_single_30 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=0.3u l=1u ng=1
XP31_chain_k10_single chain_k10_single_30 vdd_gate chain_k10_single_p31 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP32_chain_k10_single chain_k10_single_p31 vdd_gate chain_k10_single_p32 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP33_chain_k10_single chain_k10_single_p32 vdd_gate chain_k10_single_p33 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP34_chain_k10_single chain_k10_single_p33 vdd_gate chain_k10_single_p34 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP35_chain_k10_single chain_k10_single_p34 vdd_gate chain_k10_single_p35 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP36_chain_k10_single chain_k10_single_p35 vdd_gate chain_k10_single_p36 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP37_chain_k10_single chain_k10_single_p36 vdd_gate chain_k10_single_p37 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP38_chain_k10_single chain_k10_single_p37 vdd_gate chain_k10_single_p38 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP39_chain_k10_single chain_k10_single_p38 vdd_gate chain_k10_single_p39 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP40_chain_k10_single chain_k10_single_p39 vdd_gate chain_k10_single_p40 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XN40_chain_k10_single chain_k10_single_40 chain_k10_single_p40 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XQ40_chain_k10_single chain_k10_single_40 chain_k10_single_p40 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=1u l=0.4u ng=1
XK40_chain_k10_single chain_k10_single_p40 chain_k10_single_40 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=0.3u l=1u ng=1
XP41_chain_k10_single chain_k10_single_40 vdd_gate chain_k10_single_p41 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP42_chain_k10_single chain_k10_single_p41 vdd_gate chain_k10_single_p42 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP43_chain_k10_single chain_k10_single_p42 vdd_gate chain_k10_single_p43 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP44_chain_k10_single chain_k10_single_p43 vdd_gate chain_k10_single_p44 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP45_chain_k10_single chain_k10_single_p44 vdd_gate chain_k10_single_p45 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP46_chain_k10_single chain_k10_single_p45 vdd_gate chain_k10_single_p46 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP47_chain_k10_single chain_k10_single_p46 vdd_gate chain_k10_single_p47 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP48_chain_k10_single chain_k10_single_p47 vdd_gate chain_k10_single_p48 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP49_chain_k10_single chain_k10_single_p48 vdd_gate chain_k10_single_p49 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP50_chain_k10_single chain_k10_single_p49 vdd_gate chain_k10_single_p50 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XN50_chain_k10_single chain_k10_single_50 chain_k10_single_p50 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XQ50_chain_k10_single chain_k10_single_50 chain_k10_single_p50 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=1u l=0.4u ng=1
XK50_chain_k10_single chain_k10_single_p50 chain_k10_single_50 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=0.3u l=1u ng=1
XP51_chain_k10_single chain_k10_single_50 vdd_gate chain_k10_single_p51 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP52_chain_k10_single chain_k10_single_p51 vdd_gate chain_k10_single_p52 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP53_chain_k10_single chain_k10_single_p52 vdd_gate chain_k10_single_p53 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP54_chain_k10_single chain_k10_single_p53 vdd_gate chain_k10_single_p54 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP55_chain_k10_single chain_k10_single_p54 vdd_gate chain_k10_single_p55 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP56_chain_k10_single chain_k10_single_p55 vdd_gate chain_k10_single_p56 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP57_chain_k10_single chain_k10_single_p56 vdd_gate chain_k10_single_p57 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP58_chain_k10_single chain_k10_single_p57 vdd_gate chain_k10_single_p58 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP59_chain_k10_single chain_k10_single_p58 vdd_gate chain_k10_single_p59 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XP60_chain_k10_single chain_k10_single_p59 vdd_gate chain_k10_single_p60 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XN60_chain_k10_single chain_k10_single_out chain_k10_single_p60 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XQ60_chain_k10_single chain_k10_single_out chain_k10_single_p60 vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=1u l=0.4u ng=1
XK60_chain_k10_single chain_k10_single_p60 chain_k10_single_out vdd_chain_k10_single vdd_chain_k10_single sg13_hv_pmos w=0.3u l=1u ng=1
XL0_chain_k10_single chain_k10_single_out chain_k10_single_load0 vdd_load vss INV_RA_X1
XL1_chain_k10_single chain_k10_single_out chain_k10_single_load1 vdd_load vss INV_RA_X1
XL2_chain_k10_single chain_k10_single_out chain_k10_single_load2 vdd_load vss INV_RA_X1
XL3_chain_k10_single chain_k10_single_out chain_k10_single_load3 vdd_load vss INV_RA_X1

* ----------------------------------------------------------- analysis ---

.control
set num_threads=1
tran 0.1n 290n 0 0.1n
let half = supply / 2
meas tran d_rise trig at=230.5n targ v(chain_k10_single_out) val=$&half td=230n fall=1
meas tran d_fall trig at=260.5n targ v(chain_k10_single_out) val=$&half td=260n rise=1
let slowest = d_rise
if d_fall > slowest
let slowest = d_fall
end
meas tran i_vdd avg i(vdd_chain_k10_single) from=0n to=200n
let power_uw = (-i_vdd * supply) * 1e6
let delay_ns = slowest * 1e9
let rise_ns = d_rise * 1e9
let fall_ns = d_fall * 1e9
let pdp_fj = power_uw * delay_ns
echo "power = $&power_uw"
echo "delay = $&delay_ns"
echo "delay_rise = $&rise_ns"
echo "delay_fall = $&fall_ns"
echo "pdp = $&pdp_fj"
.endc

.end
