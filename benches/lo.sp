* LO amplitude at the quad bases over the LO range
.param iref_ua=50
.include cells/mixer.spice

* Supply and reference shared by three mixers
VDD VDD 0 {vdd}
Iref1 VDD IREF1 {iref_ua*1u}
Iref2 VDD IREF2 {iref_ua*1u}
Iref3 VDD IREF3 {iref_ua*1u}

* Mixers at -3, 0 and +3 dBm of LO, trim code 32
X1 VDD 0 RFP1 RFN1 LOP1 LON1 IFP1 IFN1 IREF1 VDD 0 0 0 0 0 mixer
X2 VDD 0 RFP2 RFN2 LOP2 LON2 IFP2 IFN2 IREF2 VDD 0 0 0 0 0 mixer
X3 VDD 0 RFP3 RFN3 LOP3 LON3 IFP3 IFN3 IREF3 VDD 0 0 0 0 0 mixer

* LO from 50 ohm on each pin through DC blocks
Vlop1 LOSP1 0 sin(0 {sqrt(0.2*pow(10, -3/10))} 868e6)
Vlon1 LOSN1 0 sin(0 {-sqrt(0.2*pow(10, -3/10))} 868e6)
Rlop1 LOSP1 LOBP1 50
Rlon1 LOSN1 LOBN1 50
Clop1 LOBP1 LOP1 100p
Clon1 LOBN1 LON1 100p
Vlop2 LOSP2 0 sin(0 {sqrt(0.2)} 868e6)
Vlon2 LOSN2 0 sin(0 {-sqrt(0.2)} 868e6)
Rlop2 LOSP2 LOBP2 50
Rlon2 LOSN2 LOBN2 50
Clop2 LOBP2 LOP2 100p
Clon2 LOBN2 LON2 100p
Vlop3 LOSP3 0 sin(0 {sqrt(0.2*pow(10, 3/10))} 868e6)
Vlon3 LOSN3 0 sin(0 {-sqrt(0.2*pow(10, 3/10))} 868e6)
Rlop3 LOSP3 LOBP3 50
Rlon3 LOSN3 LOBN3 50
Clop3 LOBP3 LOP3 100p
Clon3 LOBN3 LON3 100p

* RF quiet, 50 ohm differential through DC blocks
Rrfp1 RFP1 RFBP1 25
Rrfn1 RFN1 RFBN1 25
Crfp1 RFBP1 0 100p
Crfn1 RFBN1 0 100p
Rrfp2 RFP2 RFBP2 25
Rrfn2 RFN2 RFBN2 25
Crfp2 RFBP2 0 100p
Crfn2 RFBN2 0 100p
Rrfp3 RFP3 RFBP3 25
Rrfn3 RFN3 RFBN3 25
Crfp3 RFBP3 0 100p
Crfn3 RFBN3 0 100p

* Next baseband stage
Cifp1 IFP1 0 1p
Cifn1 IFN1 0 1p
Cifp2 IFP2 0 1p
Cifn2 IFN2 0 1p
Cifp3 IFP3 0 1p
Cifn3 IFN3 0 1p

* Nodes of the figures only
.save v(x1.BP) v(x1.BN) v(x2.BP) v(x2.BN) v(x3.BP) v(x3.BN)
.save v(x1.xlo.TAIL) v(x1.xlo.SINK) v(x1.xlo.VCAS)
.save v(x2.xlo.TAIL) v(x2.xlo.SINK) v(x2.xlo.VCAS)
.save v(x3.xlo.TAIL) v(x3.xlo.SINK) v(x3.xlo.VCAS)

* Start from the operating point. The bias nodes still drift slowly after the
* window, so that a window ending at 80 ns reads both ratios closer to 1, by
* up to 0.3% and 0.5% (slow_cold).
.tran 30p 26n 0 30p

.control
run

* Window of 16 LO periods at the end of the run
let t_end = vecmax(time)
let t_start = t_end - 16/868e6
let cos_lo = cos(2*pi*868e6*time)
let sin_lo = sin(2*pi*868e6*time)

* Take the fundamental of each copy's base difference
let lod_low = v(x1.BP) - v(x1.BN)
let lod_nom = v(x2.BP) - v(x2.BN)
let lod_high = v(x3.BP) - v(x3.BN)
let low_cos = lod_low*cos_lo
let low_sin = lod_low*sin_lo
let nom_cos = lod_nom*cos_lo
let nom_sin = lod_nom*sin_lo
let high_cos = lod_high*cos_lo
let high_sin = lod_high*sin_lo
meas tran low_cos_int integ low_cos from=$&t_start to=$&t_end
meas tran low_sin_int integ low_sin from=$&t_start to=$&t_end
meas tran nom_cos_int integ nom_cos from=$&t_start to=$&t_end
meas tran nom_sin_int integ nom_sin from=$&t_start to=$&t_end
meas tran high_cos_int integ high_cos from=$&t_start to=$&t_end
meas tran high_sin_int integ high_sin from=$&t_start to=$&t_end
let a_lo_low_v = 2*sqrt(low_cos_int^2 + low_sin_int^2)/(t_end - t_start)
let a_lo_v = 2*sqrt(nom_cos_int^2 + nom_sin_int^2)/(t_end - t_start)
let a_lo_high_v = 2*sqrt(high_cos_int^2 + high_sin_int^2)/(t_end - t_start)
let a_lo_low_ratio = a_lo_low_v/a_lo_v
let a_lo_high_ratio = a_lo_high_v/a_lo_v
echo "a_lo_low_v = $&a_lo_low_v"
echo "a_lo_v = $&a_lo_v"
echo "a_lo_high_v = $&a_lo_high_v"
echo "a_lo_low_ratio = $&a_lo_low_ratio"
echo "a_lo_high_ratio = $&a_lo_high_ratio"

* Find the tail cascode's lowest drain-source voltage and its gate-source voltage
let vds_low = v(x1.xlo.TAIL) - v(x1.xlo.SINK)
let vds_nom = v(x2.xlo.TAIL) - v(x2.xlo.SINK)
let vds_high = v(x3.xlo.TAIL) - v(x3.xlo.SINK)
let vgs_low = v(x1.xlo.VCAS) - v(x1.xlo.SINK)
let vgs_nom = v(x2.xlo.VCAS) - v(x2.xlo.SINK)
let vgs_high = v(x3.xlo.VCAS) - v(x3.xlo.SINK)
meas tran vds_low_min min vds_low from=$&t_start to=$&t_end
meas tran vds_nom_min min vds_nom from=$&t_start to=$&t_end
meas tran vds_high_min min vds_high from=$&t_start to=$&t_end
meas tran vgs_low_max max vgs_low from=$&t_start to=$&t_end
meas tran vgs_nom_max max vgs_nom from=$&t_start to=$&t_end
meas tran vgs_high_max max vgs_high from=$&t_start to=$&t_end
let xmc_vds_min_v = min(min(vds_low_min, vds_nom_min), vds_high_min)
let xmc_vgs_max_v = max(max(vgs_low_max, vgs_nom_max), vgs_high_max)
echo "xmc_vds_min_v = $&xmc_vds_min_v"
echo "xmc_vgs_max_v = $&xmc_vgs_max_v"
.endc
.end
