* Model block copies, mismatch drawn

* Supplies, drive and bias shared by the copies
VDD VDD 0 {vdd}
Vcol VCOL 0 1.7
Vbase VBASE 0 1.6
Vshare SHARE 0 0
Bdrive DRIVE 0 V = 0.02*v(SHARE) - 0.01
Iref VDD IREF 50u
Xbias VDD 0 IREF VBN VBP VGCM VLOCM mixer_bias

* Ten copies of the quad, a load pair and the transconductor
* Each quad runs from a supply equal to its collector level, so its loads
* carry no current and each source reads one collector alone.

* Copy 1
Xquad1 VCOL 0 CP1 CN1 VBASE VBASE EP1 EN1 0 0 0 0 0 0 mixer_core
Vcp1 VCOL CP1 0
Vcn1 VCOL CN1 0
Bep1 EP1 0 I = 1m*(1 - v(SHARE))
Ben1 EN1 0 I = 1m*v(SHARE)
Xload1 VDD 0 LP1 LN1 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp1 LP1 0 1m
Iln1 LN1 0 1m
Xgm1 GP1 GN1 GEP1 GEN1 VGCM VBN 0 mixer_gm
Egp1 GP1 VGCM DRIVE 0 0.5
Egn1 GN1 VGCM DRIVE 0 -0.5
Vgep1 GEP1 0 0.8
Vgen1 GEN1 0 0.8

* Copy 2
Xquad2 VCOL 0 CP2 CN2 VBASE VBASE EP2 EN2 0 0 0 0 0 0 mixer_core
Vcp2 VCOL CP2 0
Vcn2 VCOL CN2 0
Bep2 EP2 0 I = 1m*(1 - v(SHARE))
Ben2 EN2 0 I = 1m*v(SHARE)
Xload2 VDD 0 LP2 LN2 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp2 LP2 0 1m
Iln2 LN2 0 1m
Xgm2 GP2 GN2 GEP2 GEN2 VGCM VBN 0 mixer_gm
Egp2 GP2 VGCM DRIVE 0 0.5
Egn2 GN2 VGCM DRIVE 0 -0.5
Vgep2 GEP2 0 0.8
Vgen2 GEN2 0 0.8

* Copy 3
Xquad3 VCOL 0 CP3 CN3 VBASE VBASE EP3 EN3 0 0 0 0 0 0 mixer_core
Vcp3 VCOL CP3 0
Vcn3 VCOL CN3 0
Bep3 EP3 0 I = 1m*(1 - v(SHARE))
Ben3 EN3 0 I = 1m*v(SHARE)
Xload3 VDD 0 LP3 LN3 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp3 LP3 0 1m
Iln3 LN3 0 1m
Xgm3 GP3 GN3 GEP3 GEN3 VGCM VBN 0 mixer_gm
Egp3 GP3 VGCM DRIVE 0 0.5
Egn3 GN3 VGCM DRIVE 0 -0.5
Vgep3 GEP3 0 0.8
Vgen3 GEN3 0 0.8

* Copy 4
Xquad4 VCOL 0 CP4 CN4 VBASE VBASE EP4 EN4 0 0 0 0 0 0 mixer_core
Vcp4 VCOL CP4 0
Vcn4 VCOL CN4 0
Bep4 EP4 0 I = 1m*(1 - v(SHARE))
Ben4 EN4 0 I = 1m*v(SHARE)
Xload4 VDD 0 LP4 LN4 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp4 LP4 0 1m
Iln4 LN4 0 1m
Xgm4 GP4 GN4 GEP4 GEN4 VGCM VBN 0 mixer_gm
Egp4 GP4 VGCM DRIVE 0 0.5
Egn4 GN4 VGCM DRIVE 0 -0.5
Vgep4 GEP4 0 0.8
Vgen4 GEN4 0 0.8

* Copy 5
Xquad5 VCOL 0 CP5 CN5 VBASE VBASE EP5 EN5 0 0 0 0 0 0 mixer_core
Vcp5 VCOL CP5 0
Vcn5 VCOL CN5 0
Bep5 EP5 0 I = 1m*(1 - v(SHARE))
Ben5 EN5 0 I = 1m*v(SHARE)
Xload5 VDD 0 LP5 LN5 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp5 LP5 0 1m
Iln5 LN5 0 1m
Xgm5 GP5 GN5 GEP5 GEN5 VGCM VBN 0 mixer_gm
Egp5 GP5 VGCM DRIVE 0 0.5
Egn5 GN5 VGCM DRIVE 0 -0.5
Vgep5 GEP5 0 0.8
Vgen5 GEN5 0 0.8

* Copy 6
Xquad6 VCOL 0 CP6 CN6 VBASE VBASE EP6 EN6 0 0 0 0 0 0 mixer_core
Vcp6 VCOL CP6 0
Vcn6 VCOL CN6 0
Bep6 EP6 0 I = 1m*(1 - v(SHARE))
Ben6 EN6 0 I = 1m*v(SHARE)
Xload6 VDD 0 LP6 LN6 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp6 LP6 0 1m
Iln6 LN6 0 1m
Xgm6 GP6 GN6 GEP6 GEN6 VGCM VBN 0 mixer_gm
Egp6 GP6 VGCM DRIVE 0 0.5
Egn6 GN6 VGCM DRIVE 0 -0.5
Vgep6 GEP6 0 0.8
Vgen6 GEN6 0 0.8

* Copy 7
Xquad7 VCOL 0 CP7 CN7 VBASE VBASE EP7 EN7 0 0 0 0 0 0 mixer_core
Vcp7 VCOL CP7 0
Vcn7 VCOL CN7 0
Bep7 EP7 0 I = 1m*(1 - v(SHARE))
Ben7 EN7 0 I = 1m*v(SHARE)
Xload7 VDD 0 LP7 LN7 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp7 LP7 0 1m
Iln7 LN7 0 1m
Xgm7 GP7 GN7 GEP7 GEN7 VGCM VBN 0 mixer_gm
Egp7 GP7 VGCM DRIVE 0 0.5
Egn7 GN7 VGCM DRIVE 0 -0.5
Vgep7 GEP7 0 0.8
Vgen7 GEN7 0 0.8

* Copy 8
Xquad8 VCOL 0 CP8 CN8 VBASE VBASE EP8 EN8 0 0 0 0 0 0 mixer_core
Vcp8 VCOL CP8 0
Vcn8 VCOL CN8 0
Bep8 EP8 0 I = 1m*(1 - v(SHARE))
Ben8 EN8 0 I = 1m*v(SHARE)
Xload8 VDD 0 LP8 LN8 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp8 LP8 0 1m
Iln8 LN8 0 1m
Xgm8 GP8 GN8 GEP8 GEN8 VGCM VBN 0 mixer_gm
Egp8 GP8 VGCM DRIVE 0 0.5
Egn8 GN8 VGCM DRIVE 0 -0.5
Vgep8 GEP8 0 0.8
Vgen8 GEN8 0 0.8

* Copy 9
Xquad9 VCOL 0 CP9 CN9 VBASE VBASE EP9 EN9 0 0 0 0 0 0 mixer_core
Vcp9 VCOL CP9 0
Vcn9 VCOL CN9 0
Bep9 EP9 0 I = 1m*(1 - v(SHARE))
Ben9 EN9 0 I = 1m*v(SHARE)
Xload9 VDD 0 LP9 LN9 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp9 LP9 0 1m
Iln9 LN9 0 1m
Xgm9 GP9 GN9 GEP9 GEN9 VGCM VBN 0 mixer_gm
Egp9 GP9 VGCM DRIVE 0 0.5
Egn9 GN9 VGCM DRIVE 0 -0.5
Vgep9 GEP9 0 0.8
Vgen9 GEN9 0 0.8

* Copy 10
Xquad10 VCOL 0 CP10 CN10 VBASE VBASE EP10 EN10 0 0 0 0 0 0 mixer_core
Vcp10 VCOL CP10 0
Vcn10 VCOL CN10 0
Bep10 EP10 0 I = 1m*(1 - v(SHARE))
Ben10 EN10 0 I = 1m*v(SHARE)
Xload10 VDD 0 LP10 LN10 0 0 0 0 VDD 0 0 0 0 0 mixer_core
Ilp10 LP10 0 1m
Iln10 LN10 0 1m
Xgm10 GP10 GN10 GEP10 GEN10 VGCM VBN 0 mixer_gm
Egp10 GP10 VGCM DRIVE 0 0.5
Egn10 GN10 VGCM DRIVE 0 -0.5
Vgep10 GEP10 0 0.8
Vgen10 GEN10 0 0.8

.control
set wr_singlescale
set wr_vecnames

* Move the quad's current from pair P to pair N and the drive from -10 to +10 mV
* One sweep of two points serves all three blocks, because a second analysis
* in the same session took ten times as long.
dc vshare 0 1 1

* Take each copy's collectors, load ratio and transconductor halves
foreach copy 1 2 3 4 5 6 7 8 9 10
  let cp$copy = i(vcp$copy)
  let cn$copy = i(vcn$copy)
  let rl$copy = 2*(v(LN$copy) - v(LP$copy))/(2*v(VDD) - v(LP$copy) - v(LN$copy))
  let gp$copy = -i(vgep$copy)
  let gn$copy = -i(vgen$copy)
end
wrdata quad.dat cp1 cn1 cp2 cn2 cp3 cn3 cp4 cn4 cp5 cn5 cp6 cn6 cp7 cn7 cp8 cn8 cp9 cn9 cp10 cn10
wrdata load.dat rl1 rl2 rl3 rl4 rl5 rl6 rl7 rl8 rl9 rl10
wrdata gm.dat gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6 gn6 gp7 gn7 gp8 gn8 gp9 gn9 gp10 gn10
.endc
.end
