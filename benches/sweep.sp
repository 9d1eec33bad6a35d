FA_X1 across its supply range
* ------------------------------------------------------------------------------
* sweep.sp    FA_X1 function, delay and power at each supply
* ------------------------------------------------------------------------------
* Written by study/benches.py; make study-benches rewrites it.

* The supply is sign-off's {vdd}, swept by the rows' 'at'. Eight input
* vectors in Gray order are held 50 ns each: the outputs must read
* above 0.9 or below 0.1 of the supply 2 ns before the next edge, and
* delay is the slowest 50 % input to 50 % output of the eight steps. Then
* 40 random cycles from 450 ns give the power. Each output
* carries 33.27 fF, four INV_RA_X1 inputs behind 100 um of Metal2.

.csparam supply = {vdd}
VSS vss 0 0
VDD vdd 0 {vdd}

VA in_a 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 450n 0 451n {vdd} 490n {vdd}
+ 491n 0 510n 0 511n {vdd} 530n {vdd} 531n 0 560n 0 561n {vdd} 570n {vdd}
+ 571n 0 580n 0 581n {vdd} 610n {vdd} 611n 0 620n 0 621n {vdd} 630n {vdd}
+ 631n 0 640n 0 641n {vdd} 650n {vdd} 651n 0 680n 0 681n {vdd} 700n {vdd}
+ 701n 0 710n 0 711n {vdd} 720n {vdd} 721n 0 740n 0 741n {vdd} 780n {vdd}
+ 781n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 830n 0 831n {vdd})
VB in_b 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 450n 0 451n {vdd} 470n {vdd}
+ 471n 0 490n 0 491n {vdd} 520n {vdd} 521n 0 530n 0 531n {vdd} 550n {vdd}
+ 551n 0 560n 0 561n {vdd} 570n {vdd} 571n 0 590n 0 591n {vdd} 610n {vdd}
+ 611n 0 640n 0 641n {vdd} 670n {vdd} 671n 0 690n 0 691n {vdd} 700n {vdd}
+ 701n 0 730n 0 731n {vdd} 740n {vdd} 741n 0 750n 0 751n {vdd} 770n {vdd}
+ 771n 0 790n 0 791n {vdd} 810n {vdd} 811n 0 820n 0 821n {vdd})
VCI in_ci 0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd} 350n {vdd}
+ 351n 0 450n 0 451n {vdd} 460n {vdd} 461n 0 480n 0 481n {vdd} 500n {vdd}
+ 501n 0 510n 0 511n {vdd} 520n {vdd} 521n 0 530n 0 531n {vdd} 540n {vdd}
+ 541n 0 550n 0 551n {vdd} 560n {vdd} 561n 0 580n 0 581n {vdd} 590n {vdd}
+ 591n 0 620n 0 621n {vdd} 640n {vdd} 641n 0 730n 0 731n {vdd} 770n {vdd}
+ 771n 0 780n 0 781n {vdd} 800n {vdd} 801n 0 810n 0 811n {vdd} 830n {vdd}
+ 831n 0 840n 0 841n {vdd})

XFA in_a in_b in_ci s co vdd vss FA_X1
CS s 0 33.27f
CCO co 0 33.27f

* ----------------------------------------------------------- analysis ---

.control
set num_threads=1
tran 0.1n 850n 0 0.1n
let high = supply * 0.9
let low = supply * 0.1
let half = supply / 2
let functional = 1
meas tran v_s0 find v(s) at=98n
let functional = functional * (v_s0 gt high)
meas tran v_co0 find v(co) at=98n
let functional = functional * (v_co0 lt low)
meas tran v_s1 find v(s) at=148n
let functional = functional * (v_s1 lt low)
meas tran v_co1 find v(co) at=148n
let functional = functional * (v_co1 gt high)
meas tran v_s2 find v(s) at=198n
let functional = functional * (v_s2 gt high)
meas tran v_co2 find v(co) at=198n
let functional = functional * (v_co2 lt low)
meas tran v_s3 find v(s) at=248n
let functional = functional * (v_s3 lt low)
meas tran v_co3 find v(co) at=248n
let functional = functional * (v_co3 gt high)
meas tran v_s4 find v(s) at=298n
let functional = functional * (v_s4 gt high)
meas tran v_co4 find v(co) at=298n
let functional = functional * (v_co4 gt high)
meas tran v_s5 find v(s) at=348n
let functional = functional * (v_s5 lt low)
meas tran v_co5 find v(co) at=348n
let functional = functional * (v_co5 gt high)
meas tran v_s6 find v(s) at=398n
let functional = functional * (v_s6 gt high)
meas tran v_co6 find v(co) at=398n
let functional = functional * (v_co6 lt low)
meas tran v_s7 find v(s) at=448n
let functional = functional * (v_s7 lt low)
meas tran v_co7 find v(co) at=448n
let functional = functional * (v_co7 lt low)
echo "functional = $&functional"
if functional > 0.5
meas tran d_s0 trig at=50.5n targ v(s) val=$&half td=50n cross=1
meas tran d_s1 trig at=100.5n targ v(s) val=$&half td=100n cross=1
meas tran d_co1 trig at=100.5n targ v(co) val=$&half td=100n cross=1
meas tran d_s2 trig at=150.5n targ v(s) val=$&half td=150n cross=1
meas tran d_co2 trig at=150.5n targ v(co) val=$&half td=150n cross=1
meas tran d_s3 trig at=200.5n targ v(s) val=$&half td=200n cross=1
meas tran d_co3 trig at=200.5n targ v(co) val=$&half td=200n cross=1
meas tran d_s4 trig at=250.5n targ v(s) val=$&half td=250n cross=1
meas tran d_s5 trig at=300.5n targ v(s) val=$&half td=300n cross=1
meas tran d_s6 trig at=350.5n targ v(s) val=$&half td=350n cross=1
meas tran d_co6 trig at=350.5n targ v(co) val=$&half td=350n cross=1
meas tran d_s7 trig at=400.5n targ v(s) val=$&half td=400n cross=1
let slowest = d_s0
if d_s1 > slowest
let slowest = d_s1
end
if d_co1 > slowest
let slowest = d_co1
end
if d_s2 > slowest
let slowest = d_s2
end
if d_co2 > slowest
let slowest = d_co2
end
if d_s3 > slowest
let slowest = d_s3
end
if d_co3 > slowest
let slowest = d_co3
end
if d_s4 > slowest
let slowest = d_s4
end
if d_s5 > slowest
let slowest = d_s5
end
if d_s6 > slowest
let slowest = d_s6
end
if d_co6 > slowest
let slowest = d_co6
end
if d_s7 > slowest
let slowest = d_s7
end
let delay_ns = slowest * 1e9
echo "delay = $&delay_ns"
end
meas tran i_vdd avg i(vdd) from=450n to=850n
let power_uw = -i_vdd * supply * 1e6
echo "power = $&power_uw"
if functional > 0.5
let pdp_fj = power_uw * delay_ns
echo "pdp = $&pdp_fj"
end
.endc

.end
