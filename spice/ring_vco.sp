* ============================================================================
* ring_vco.sp                       Banked three-stage ring oscillator
* ============================================================================

.subckt ring_vco vdd vss vctrl band3 band2 band1 band0 en ph0 ph1 ph2 mc=0
.param aj=1.2e-15 pj=88n sv=0.0212

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stage 0 is a NAND with en. With en low, ring0 is held high, ring1 low and
* ring2 high, and no stage conducts.

Nstage0p   ring0     ring2     vdd       vdd  pmos_lvt   l=40n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)} $ twice minimum length for less flicker noise
Nstage0e   ring0     en        vdd       vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ only holds ring0 when stopped
Nstage0n   ring0     ring2     foot0     vss  nmos_lvt   l=40n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}
Nstage0s   foot0     en        foot      vss  nmos_lvt   l=20n nfin=96  asej={96*aj} adej={96*aj} psej={96*pj} pdej={96*pj} delvtrand={mc*agauss(0,sv/sqrt(96),1)} $ wide, so that stage 0 keeps pace
Nstage1p   ring1     ring0     vdd       vdd  pmos_lvt   l=40n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}
Nstage1n   ring1     ring0     foot      vss  nmos_lvt   l=40n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}
Nstage2p   ring2     ring1     vdd       vdd  pmos_lvt   l=40n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}
Nstage2n   ring2     ring1     foot      vss  nmos_lvt   l=40n nfin=48  asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj} delvtrand={mc*agauss(0,sv/sqrt(48),1)}

* Fine tune
* The pull-downs share one footer. Ntune adds current above about 0.3 V and
* Ninject lifts the footer below it, so K_vco/f stays near 0.4 per volt over
* the whole vctrl range. Ninject draws up to 0.25 mA at low vctrl.
Nfix       foot      vdd       vss       vss  nmos_lvt   l=40n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)} $ sets K_vco/f with Ntune and Ninject
Ntune      foot      vctrl     vss       vss  nmos_rvt   l=40n nfin=16  asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj} delvtrand={mc*agauss(0,sv/sqrt(16),1)} $ upper half of vctrl
Ninject    inject    vctrl     vdd       vdd  pmos_lvt   l=20n nfin=7   asej={7*aj} adej={7*aj} psej={7*pj} pdej={7*pj} delvtrand={mc*agauss(0,sv/sqrt(7),1)} $ lower half of vctrl
Ninjecten  foot      en        inject    vss  nmos_lvt   l=20n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)} $ cuts Ninject when stopped

* Phase buffers
Nbuf0p     ph0       ring0     vdd       vdd  pmos_lvt   l=20n nfin=20  asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand={mc*agauss(0,sv/sqrt(20),1)} $ sharp edges, and part of the fixed ring load
Nbuf0n     ph0       ring0     vss       vss  nmos_lvt   l=20n nfin=20  asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand={mc*agauss(0,sv/sqrt(20),1)}
Nbuf1p     ph1       ring1     vdd       vdd  pmos_lvt   l=20n nfin=20  asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand={mc*agauss(0,sv/sqrt(20),1)}
Nbuf1n     ph1       ring1     vss       vss  nmos_lvt   l=20n nfin=20  asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand={mc*agauss(0,sv/sqrt(20),1)}
Nbuf2p     ph2       ring2     vdd       vdd  pmos_lvt   l=20n nfin=20  asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand={mc*agauss(0,sv/sqrt(20),1)}
Nbuf2n     ph2       ring2     vss       vss  nmos_lvt   l=20n nfin=20  asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj} delvtrand={mc*agauss(0,sv/sqrt(20),1)}

* ----------------------------------------------------------------------------
* Band decoder
* ----------------------------------------------------------------------------
* Segment k is on while band < k. A P segment is on with its line high and an
* N segment with its line low. The pair thermometers of band[3:2] serve as the
* lines of segments 4, 8 and 12.

* Pair thermometers
Nupper1pa  upper1_x  band3     vdd       vdd  pmos_lvt   l=20n nfin=54  asej={54*aj} adej={54*aj} psej={54*pj} pdej={54*pj} delvtrand={mc*agauss(0,sv/sqrt(54),1)} $ also drives the segment 4 line
Nupper1pb  upper1_n  band2     upper1_x  vdd  pmos_lvt   l=20n nfin=54  asej={54*aj} adej={54*aj} psej={54*pj} pdej={54*pj} delvtrand={mc*agauss(0,sv/sqrt(54),1)}
Nupper1na  upper1_n  band3     vss       vss  nmos_lvt   l=20n nfin=54  asej={54*aj} adej={54*aj} psej={54*pj} pdej={54*pj} delvtrand={mc*agauss(0,sv/sqrt(54),1)}
Nupper1nb  upper1_n  band2     vss       vss  nmos_lvt   l=20n nfin=54  asej={54*aj} adej={54*aj} psej={54*pj} pdej={54*pj} delvtrand={mc*agauss(0,sv/sqrt(54),1)}
Nupper2p   upper2_n  band3     vdd       vdd  pmos_lvt   l=20n nfin=44  asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj} delvtrand={mc*agauss(0,sv/sqrt(44),1)} $ also drives the segment 8 line
Nupper2n   upper2_n  band3     vss       vss  nmos_lvt   l=20n nfin=44  asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj} delvtrand={mc*agauss(0,sv/sqrt(44),1)}
Nupper3pa  upper3_n  band3     vdd       vdd  pmos_lvt   l=20n nfin=33  asej={33*aj} adej={33*aj} psej={33*pj} pdej={33*pj} delvtrand={mc*agauss(0,sv/sqrt(33),1)} $ also drives the segment 12 line
Nupper3pb  upper3_n  band2     vdd       vdd  pmos_lvt   l=20n nfin=33  asej={33*aj} adej={33*aj} psej={33*pj} pdej={33*pj} delvtrand={mc*agauss(0,sv/sqrt(33),1)}
Nupper3na  upper3_n  band3     upper3_x  vss  nmos_lvt   l=20n nfin=33  asej={33*aj} adej={33*aj} psej={33*pj} pdej={33*pj} delvtrand={mc*agauss(0,sv/sqrt(33),1)}
Nupper3nb  upper3_x  band2     vss       vss  nmos_lvt   l=20n nfin=33  asej={33*aj} adej={33*aj} psej={33*pj} pdej={33*pj} delvtrand={mc*agauss(0,sv/sqrt(33),1)}
Nlower1pa  lower1_x  band1     vdd       vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)} $ logic only
Nlower1pb  lower1_n  band0     lower1_x  vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower1na  lower1_n  band1     vss       vss  nmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower1nb  lower1_n  band0     vss       vss  nmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower3pa  lower3_n  band1     vdd       vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower3pb  lower3_n  band0     vdd       vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower3na  lower3_n  band1     lower3_x  vss  nmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower3nb  lower3_x  band0     vss       vss  nmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nupper1tp  upper1    upper1_n  vdd       vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nupper1tn  upper1    upper1_n  vss       vss  nmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nupper3tp  upper3    upper3_n  vdd       vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nupper3tn  upper3    upper3_n  vss       vss  nmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower1tp  lower1    lower1_n  vdd       vdd  pmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}
Nlower1tn  lower1    lower1_n  vss       vss  nmos_lvt   l=20n nfin=2   asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj} delvtrand={mc*agauss(0,sv/sqrt(2),1)}

* Segment lines

* segment 1 (P), line high while band < 1
Ndec1pa    dec1_x    upper1    vdd       vdd  pmos_lvt   l=20n nfin=58  asej={58*aj} adej={58*aj} psej={58*pj} pdej={58*pj} delvtrand={mc*agauss(0,sv/sqrt(58),1)} $ half the fins of its segment, to hold the line
Ndec1pb    seg1      lower1    dec1_x    vdd  pmos_lvt   l=20n nfin=58  asej={58*aj} adej={58*aj} psej={58*pj} pdej={58*pj} delvtrand={mc*agauss(0,sv/sqrt(58),1)}
Ndec1na    seg1      upper1    vss       vss  nmos_lvt   l=20n nfin=58  asej={58*aj} adej={58*aj} psej={58*pj} pdej={58*pj} delvtrand={mc*agauss(0,sv/sqrt(58),1)}
Ndec1nb    seg1      lower1    vss       vss  nmos_lvt   l=20n nfin=58  asej={58*aj} adej={58*aj} psej={58*pj} pdej={58*pj} delvtrand={mc*agauss(0,sv/sqrt(58),1)}

* segment 2 (P), line high while band < 2
Ndec2pa    dec2_x    upper1    vdd       vdd  pmos_lvt   l=20n nfin=59  asej={59*aj} adej={59*aj} psej={59*pj} pdej={59*pj} delvtrand={mc*agauss(0,sv/sqrt(59),1)}
Ndec2pb    seg2      band1     dec2_x    vdd  pmos_lvt   l=20n nfin=59  asej={59*aj} adej={59*aj} psej={59*pj} pdej={59*pj} delvtrand={mc*agauss(0,sv/sqrt(59),1)}
Ndec2na    seg2      upper1    vss       vss  nmos_lvt   l=20n nfin=59  asej={59*aj} adej={59*aj} psej={59*pj} pdej={59*pj} delvtrand={mc*agauss(0,sv/sqrt(59),1)}
Ndec2nb    seg2      band1     vss       vss  nmos_lvt   l=20n nfin=59  asej={59*aj} adej={59*aj} psej={59*pj} pdej={59*pj} delvtrand={mc*agauss(0,sv/sqrt(59),1)}

* segment 3 (N), line low while band < 3
Ndec3pa    seg3      upper1_n  vdd       vdd  pmos_lvt   l=20n nfin=44  asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj} delvtrand={mc*agauss(0,sv/sqrt(44),1)}
Ndec3pb    seg3      lower3_n  vdd       vdd  pmos_lvt   l=20n nfin=44  asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj} delvtrand={mc*agauss(0,sv/sqrt(44),1)}
Ndec3na    seg3      upper1_n  dec3_x    vss  nmos_lvt   l=20n nfin=44  asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj} delvtrand={mc*agauss(0,sv/sqrt(44),1)}
Ndec3nb    dec3_x    lower3_n  vss       vss  nmos_lvt   l=20n nfin=44  asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj} delvtrand={mc*agauss(0,sv/sqrt(44),1)}

* segment 5 (P), line high while band < 5
Ndec5pa    dec5_x    band3     vdd       vdd  pmos_lvt   l=20n nfin=50  asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)}
Ndec5pb    seg5      upper1    dec5_x    vdd  pmos_lvt   l=20n nfin=50  asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)}
Ndec5pc    seg5      lower1    dec5_x    vdd  pmos_lvt   l=20n nfin=50  asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)}
Ndec5na    seg5      band3     vss       vss  nmos_lvt   l=20n nfin=50  asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)}
Ndec5nb    seg5      upper1    dec5_y    vss  nmos_lvt   l=20n nfin=50  asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)}
Ndec5nc    dec5_y    lower1    vss       vss  nmos_lvt   l=20n nfin=50  asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj} delvtrand={mc*agauss(0,sv/sqrt(50),1)}

* segment 6 (P), line high while band < 6
Ndec6pa    dec6_x    band3     vdd       vdd  pmos_lvt   l=20n nfin=46  asej={46*aj} adej={46*aj} psej={46*pj} pdej={46*pj} delvtrand={mc*agauss(0,sv/sqrt(46),1)}
Ndec6pb    seg6      upper1    dec6_x    vdd  pmos_lvt   l=20n nfin=46  asej={46*aj} adej={46*aj} psej={46*pj} pdej={46*pj} delvtrand={mc*agauss(0,sv/sqrt(46),1)}
Ndec6pc    seg6      band1     dec6_x    vdd  pmos_lvt   l=20n nfin=46  asej={46*aj} adej={46*aj} psej={46*pj} pdej={46*pj} delvtrand={mc*agauss(0,sv/sqrt(46),1)}
Ndec6na    seg6      band3     vss       vss  nmos_lvt   l=20n nfin=46  asej={46*aj} adej={46*aj} psej={46*pj} pdej={46*pj} delvtrand={mc*agauss(0,sv/sqrt(46),1)}
Ndec6nb    seg6      upper1    dec6_y    vss  nmos_lvt   l=20n nfin=46  asej={46*aj} adej={46*aj} psej={46*pj} pdej={46*pj} delvtrand={mc*agauss(0,sv/sqrt(46),1)}
Ndec6nc    dec6_y    band1     vss       vss  nmos_lvt   l=20n nfin=46  asej={46*aj} adej={46*aj} psej={46*pj} pdej={46*pj} delvtrand={mc*agauss(0,sv/sqrt(46),1)}

* segment 7 (N), line low while band < 7
Ndec7pa    seg7      upper2_n  vdd       vdd  pmos_lvt   l=20n nfin=36  asej={36*aj} adej={36*aj} psej={36*pj} pdej={36*pj} delvtrand={mc*agauss(0,sv/sqrt(36),1)}
Ndec7pb    dec7_x    upper1_n  vdd       vdd  pmos_lvt   l=20n nfin=36  asej={36*aj} adej={36*aj} psej={36*pj} pdej={36*pj} delvtrand={mc*agauss(0,sv/sqrt(36),1)}
Ndec7pc    seg7      lower3_n  dec7_x    vdd  pmos_lvt   l=20n nfin=36  asej={36*aj} adej={36*aj} psej={36*pj} pdej={36*pj} delvtrand={mc*agauss(0,sv/sqrt(36),1)}
Ndec7na    seg7      upper2_n  dec7_y    vss  nmos_lvt   l=20n nfin=36  asej={36*aj} adej={36*aj} psej={36*pj} pdej={36*pj} delvtrand={mc*agauss(0,sv/sqrt(36),1)}
Ndec7nb    dec7_y    upper1_n  vss       vss  nmos_lvt   l=20n nfin=36  asej={36*aj} adej={36*aj} psej={36*pj} pdej={36*pj} delvtrand={mc*agauss(0,sv/sqrt(36),1)}
Ndec7nc    dec7_y    lower3_n  vss       vss  nmos_lvt   l=20n nfin=36  asej={36*aj} adej={36*aj} psej={36*pj} pdej={36*pj} delvtrand={mc*agauss(0,sv/sqrt(36),1)}

* segment 9 (P), line high while band < 9
Ndec9pa    dec9_x    upper3    vdd       vdd  pmos_lvt   l=20n nfin=41  asej={41*aj} adej={41*aj} psej={41*pj} pdej={41*pj} delvtrand={mc*agauss(0,sv/sqrt(41),1)}
Ndec9pb    seg9      band3     dec9_x    vdd  pmos_lvt   l=20n nfin=41  asej={41*aj} adej={41*aj} psej={41*pj} pdej={41*pj} delvtrand={mc*agauss(0,sv/sqrt(41),1)}
Ndec9pc    seg9      lower1    dec9_x    vdd  pmos_lvt   l=20n nfin=41  asej={41*aj} adej={41*aj} psej={41*pj} pdej={41*pj} delvtrand={mc*agauss(0,sv/sqrt(41),1)}
Ndec9na    seg9      upper3    vss       vss  nmos_lvt   l=20n nfin=41  asej={41*aj} adej={41*aj} psej={41*pj} pdej={41*pj} delvtrand={mc*agauss(0,sv/sqrt(41),1)}
Ndec9nb    seg9      band3     dec9_y    vss  nmos_lvt   l=20n nfin=41  asej={41*aj} adej={41*aj} psej={41*pj} pdej={41*pj} delvtrand={mc*agauss(0,sv/sqrt(41),1)}
Ndec9nc    dec9_y    lower1    vss       vss  nmos_lvt   l=20n nfin=41  asej={41*aj} adej={41*aj} psej={41*pj} pdej={41*pj} delvtrand={mc*agauss(0,sv/sqrt(41),1)}

* segment 10 (P), line high while band < 10
Ndec10pa   dec10_x   upper3    vdd       vdd  pmos_lvt   l=20n nfin=38  asej={38*aj} adej={38*aj} psej={38*pj} pdej={38*pj} delvtrand={mc*agauss(0,sv/sqrt(38),1)}
Ndec10pb   seg10     band3     dec10_x   vdd  pmos_lvt   l=20n nfin=38  asej={38*aj} adej={38*aj} psej={38*pj} pdej={38*pj} delvtrand={mc*agauss(0,sv/sqrt(38),1)}
Ndec10pc   seg10     band1     dec10_x   vdd  pmos_lvt   l=20n nfin=38  asej={38*aj} adej={38*aj} psej={38*pj} pdej={38*pj} delvtrand={mc*agauss(0,sv/sqrt(38),1)}
Ndec10na   seg10     upper3    vss       vss  nmos_lvt   l=20n nfin=38  asej={38*aj} adej={38*aj} psej={38*pj} pdej={38*pj} delvtrand={mc*agauss(0,sv/sqrt(38),1)}
Ndec10nb   seg10     band3     dec10_y   vss  nmos_lvt   l=20n nfin=38  asej={38*aj} adej={38*aj} psej={38*pj} pdej={38*pj} delvtrand={mc*agauss(0,sv/sqrt(38),1)}
Ndec10nc   dec10_y   band1     vss       vss  nmos_lvt   l=20n nfin=38  asej={38*aj} adej={38*aj} psej={38*pj} pdej={38*pj} delvtrand={mc*agauss(0,sv/sqrt(38),1)}

* segment 11 (N), line low while band < 11
Ndec11pa   seg11     upper3_n  vdd       vdd  pmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec11pb   dec11_x   upper2_n  vdd       vdd  pmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec11pc   seg11     lower3_n  dec11_x   vdd  pmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec11na   seg11     upper3_n  dec11_y   vss  nmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec11nb   dec11_y   upper2_n  vss       vss  nmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec11nc   dec11_y   lower3_n  vss       vss  nmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}

* segment 13 (P), line high while band < 13
Ndec13pa   seg13     upper3    vdd       vdd  pmos_lvt   l=20n nfin=31  asej={31*aj} adej={31*aj} psej={31*pj} pdej={31*pj} delvtrand={mc*agauss(0,sv/sqrt(31),1)}
Ndec13pb   seg13     lower1    vdd       vdd  pmos_lvt   l=20n nfin=31  asej={31*aj} adej={31*aj} psej={31*pj} pdej={31*pj} delvtrand={mc*agauss(0,sv/sqrt(31),1)}
Ndec13na   seg13     upper3    dec13_x   vss  nmos_lvt   l=20n nfin=31  asej={31*aj} adej={31*aj} psej={31*pj} pdej={31*pj} delvtrand={mc*agauss(0,sv/sqrt(31),1)}
Ndec13nb   dec13_x   lower1    vss       vss  nmos_lvt   l=20n nfin=31  asej={31*aj} adej={31*aj} psej={31*pj} pdej={31*pj} delvtrand={mc*agauss(0,sv/sqrt(31),1)}

* segment 14 (P), line high while band < 14
Ndec14pa   seg14     upper3    vdd       vdd  pmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec14pb   seg14     band1     vdd       vdd  pmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec14na   seg14     upper3    dec14_x   vss  nmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}
Ndec14nb   dec14_x   band1     vss       vss  nmos_lvt   l=20n nfin=32  asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj} delvtrand={mc*agauss(0,sv/sqrt(32),1)}

* segment 15 (N), line low while band < 15
Ndec15pa   dec15_x   upper3_n  vdd       vdd  pmos_lvt   l=20n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)}
Ndec15pb   seg15     lower3_n  dec15_x   vdd  pmos_lvt   l=20n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)}
Ndec15na   seg15     upper3_n  vss       vss  nmos_lvt   l=20n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)}
Ndec15nb   seg15     lower3_n  vss       vss  nmos_lvt   l=20n nfin=24  asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj} delvtrand={mc*agauss(0,sv/sqrt(24),1)}

* ----------------------------------------------------------------------------
* Capacitor bank
* ----------------------------------------------------------------------------
* Each segment is one gate capacitor on one stage, sized for steps of 6% at
* mid vctrl. Eleven segments are PMOS and load the rising edges, which are
* not starved, so that K_vco/f is the same in every band.
*
* At 60 nm length a capacitor gives about 4.5 times its off capacitance when
* on, against 2.2 at 20 nm.
*
* The source of each capacitor sits on 100 kOhm to its line instead of on the
* line itself, because with drain and source tied BSIM-CMG gives a singular
* matrix in the operating point. The source settles within 0.5 ns of a uic
* start and floats at the ring frequency.

Nseg1      seg1      ring1     chan1     vdd  pmos_slvt  l=60n nfin=117 asej={117*aj} adej={117*aj} psej={117*pj} pdej={117*pj} delvtrand={mc*agauss(0,sv/sqrt(117),1)} $ long channel for a high on-to-off ratio
Nseg2      seg2      ring2     chan2     vdd  pmos_slvt  l=60n nfin=118 asej={118*aj} adej={118*aj} psej={118*pj} pdej={118*pj} delvtrand={mc*agauss(0,sv/sqrt(118),1)}
Nseg3      seg3      ring0     chan3     vss  nmos_slvt  l=60n nfin=87  asej={87*aj} adej={87*aj} psej={87*pj} pdej={87*pj} delvtrand={mc*agauss(0,sv/sqrt(87),1)}
Nseg4      upper1_n  ring1     chan4     vdd  pmos_slvt  l=60n nfin=109 asej={109*aj} adej={109*aj} psej={109*pj} pdej={109*pj} delvtrand={mc*agauss(0,sv/sqrt(109),1)}
Nseg5      seg5      ring2     chan5     vdd  pmos_slvt  l=60n nfin=101 asej={101*aj} adej={101*aj} psej={101*pj} pdej={101*pj} delvtrand={mc*agauss(0,sv/sqrt(101),1)}
Nseg6      seg6      ring0     chan6     vdd  pmos_slvt  l=60n nfin=93  asej={93*aj} adej={93*aj} psej={93*pj} pdej={93*pj} delvtrand={mc*agauss(0,sv/sqrt(93),1)}
Nseg7      seg7      ring1     chan7     vss  nmos_slvt  l=60n nfin=73  asej={73*aj} adej={73*aj} psej={73*pj} pdej={73*pj} delvtrand={mc*agauss(0,sv/sqrt(73),1)}
Nseg8      upper2_n  ring2     chan8     vdd  pmos_slvt  l=60n nfin=88  asej={88*aj} adej={88*aj} psej={88*pj} pdej={88*pj} delvtrand={mc*agauss(0,sv/sqrt(88),1)}
Nseg9      seg9      ring0     chan9     vdd  pmos_slvt  l=60n nfin=82  asej={82*aj} adej={82*aj} psej={82*pj} pdej={82*pj} delvtrand={mc*agauss(0,sv/sqrt(82),1)}
Nseg10     seg10     ring1     chan10    vdd  pmos_slvt  l=60n nfin=76  asej={76*aj} adej={76*aj} psej={76*pj} pdej={76*pj} delvtrand={mc*agauss(0,sv/sqrt(76),1)}
Nseg11     seg11     ring2     chan11    vss  nmos_slvt  l=60n nfin=63  asej={63*aj} adej={63*aj} psej={63*pj} pdej={63*pj} delvtrand={mc*agauss(0,sv/sqrt(63),1)}
Nseg12     upper3_n  ring0     chan12    vdd  pmos_slvt  l=60n nfin=66  asej={66*aj} adej={66*aj} psej={66*pj} pdej={66*pj} delvtrand={mc*agauss(0,sv/sqrt(66),1)}
Nseg13     seg13     ring1     chan13    vdd  pmos_slvt  l=60n nfin=62  asej={62*aj} adej={62*aj} psej={62*pj} pdej={62*pj} delvtrand={mc*agauss(0,sv/sqrt(62),1)}
Nseg14     seg14     ring2     chan14    vdd  pmos_slvt  l=60n nfin=64  asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj} delvtrand={mc*agauss(0,sv/sqrt(64),1)}
Nseg15     seg15     ring0     chan15    vss  nmos_slvt  l=60n nfin=49  asej={49*aj} adej={49*aj} psej={49*pj} pdej={49*pj} delvtrand={mc*agauss(0,sv/sqrt(49),1)}

* Source ties
Rchan1     chan1     seg1      {1e5*res_scale}
Rchan2     chan2     seg2      {1e5*res_scale}
Rchan3     chan3     seg3      {1e5*res_scale}
Rchan4     chan4     upper1_n  {1e5*res_scale}
Rchan5     chan5     seg5      {1e5*res_scale}
Rchan6     chan6     seg6      {1e5*res_scale}
Rchan7     chan7     seg7      {1e5*res_scale}
Rchan8     chan8     upper2_n  {1e5*res_scale}
Rchan9     chan9     seg9      {1e5*res_scale}
Rchan10    chan10    seg10     {1e5*res_scale}
Rchan11    chan11    seg11     {1e5*res_scale}
Rchan12    chan12    upper3_n  {1e5*res_scale}
Rchan13    chan13    seg13     {1e5*res_scale}
Rchan14    chan14    seg14     {1e5*res_scale}
Rchan15    chan15    seg15     {1e5*res_scale}

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_ring0     ring0     vss {wire_cap}
Cw_ring1     ring1     vss {wire_cap}
Cw_ring2     ring2     vss {wire_cap}
Cw_foot0     foot0     vss {wire_cap}
Cw_foot      foot      vss {wire_cap}
Cw_inject    inject    vss {wire_cap}
Cw_ph0       ph0       vss {wire_cap}
Cw_ph1       ph1       vss {wire_cap}
Cw_ph2       ph2       vss {wire_cap}
Cw_upper1_n  upper1_n  vss {wire_cap}
Cw_upper1_x  upper1_x  vss {wire_cap}
Cw_upper2_n  upper2_n  vss {wire_cap}
Cw_upper3_n  upper3_n  vss {wire_cap}
Cw_upper3_x  upper3_x  vss {wire_cap}
Cw_lower1_n  lower1_n  vss {wire_cap}
Cw_lower1_x  lower1_x  vss {wire_cap}
Cw_lower3_n  lower3_n  vss {wire_cap}
Cw_lower3_x  lower3_x  vss {wire_cap}
Cw_upper1    upper1    vss {wire_cap}
Cw_upper3    upper3    vss {wire_cap}
Cw_lower1    lower1    vss {wire_cap}
Cw_seg1      seg1      vss {wire_cap}
Cw_dec1_x    dec1_x    vss {wire_cap}
Cw_seg2      seg2      vss {wire_cap}
Cw_dec2_x    dec2_x    vss {wire_cap}
Cw_seg3      seg3      vss {wire_cap}
Cw_dec3_x    dec3_x    vss {wire_cap}
Cw_seg5      seg5      vss {wire_cap}
Cw_dec5_x    dec5_x    vss {wire_cap}
Cw_dec5_y    dec5_y    vss {wire_cap}
Cw_seg6      seg6      vss {wire_cap}
Cw_dec6_x    dec6_x    vss {wire_cap}
Cw_dec6_y    dec6_y    vss {wire_cap}
Cw_seg7      seg7      vss {wire_cap}
Cw_dec7_x    dec7_x    vss {wire_cap}
Cw_dec7_y    dec7_y    vss {wire_cap}
Cw_seg9      seg9      vss {wire_cap}
Cw_dec9_x    dec9_x    vss {wire_cap}
Cw_dec9_y    dec9_y    vss {wire_cap}
Cw_seg10     seg10     vss {wire_cap}
Cw_dec10_x   dec10_x   vss {wire_cap}
Cw_dec10_y   dec10_y   vss {wire_cap}
Cw_seg11     seg11     vss {wire_cap}
Cw_dec11_x   dec11_x   vss {wire_cap}
Cw_dec11_y   dec11_y   vss {wire_cap}
Cw_seg13     seg13     vss {wire_cap}
Cw_dec13_x   dec13_x   vss {wire_cap}
Cw_seg14     seg14     vss {wire_cap}
Cw_dec14_x   dec14_x   vss {wire_cap}
Cw_seg15     seg15     vss {wire_cap}
Cw_dec15_x   dec15_x   vss {wire_cap}
Cw_chan1     chan1     vss {wire_cap}
Cw_chan2     chan2     vss {wire_cap}
Cw_chan3     chan3     vss {wire_cap}
Cw_chan4     chan4     vss {wire_cap}
Cw_chan5     chan5     vss {wire_cap}
Cw_chan6     chan6     vss {wire_cap}
Cw_chan7     chan7     vss {wire_cap}
Cw_chan8     chan8     vss {wire_cap}
Cw_chan9     chan9     vss {wire_cap}
Cw_chan10    chan10    vss {wire_cap}
Cw_chan11    chan11    vss {wire_cap}
Cw_chan12    chan12    vss {wire_cap}
Cw_chan13    chan13    vss {wire_cap}
Cw_chan14    chan14    vss {wire_cap}
Cw_chan15    chan15    vss {wire_cap}

.ends ring_vco
