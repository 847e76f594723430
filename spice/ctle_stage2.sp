* Second CTLE stage, drives the eight slicers

.subckt ctle_stage2 inp inn outp outn peak0 peak1 peak2 lowbias ib vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides
* input pair
N1p outn inp sp vss nmos_slvt l=20n nfin=200  $ 200 fins: 15 mS at 1.2 mA, 10 fF load on the first stage
+ asej={200*junction_area} adej={200*junction_area} psej={200*junction_perimeter} pdej={200*junction_perimeter}
N1n outp inn sn vss nmos_slvt l=20n nfin=200  $ matches N1p
+ asej={200*junction_area} adej={200*junction_area} psej={200*junction_perimeter} pdej={200*junction_perimeter}

* loads
Rloadp vdd outp {160*res_scale}  $ output near 0.5 V for the NMOS StrongARM inputs
Rloadn vdd outn {160*res_scale}  $ matches Rloadp

* degeneration, a string whose segments the code bypasses
Rdegen2 sp deg2 {176*res_scale}  $ in at peak2
Rdegen1 deg2 deg3 {88*res_scale}  $ in at peak1
Rdegen0 deg3 sn {44*res_scale}  $ in at peak0
Cdegen sp sn {352f*cap_scale}

* bypass switches, on at a low code bit
* The split tails leave no DC current in the string, so a switch drops nothing
* and adds only its on-resistance, about 6 kohm a fin at 0.2 V. Each is sized
* to about 0.35 of its segment, which keeps the code steps equal.
Nbypass2 sp peak2b deg2 vss nmos_slvt l=20n nfin=98  $ about 61 ohm against 176
+ asej={98*junction_area} adej={98*junction_area} psej={98*junction_perimeter} pdej={98*junction_perimeter}
Nbypass1 deg2 peak1b deg3 vss nmos_slvt l=20n nfin=196  $ about 31 ohm against 88
+ asej={196*junction_area} adej={196*junction_area} psej={196*junction_perimeter} pdej={196*junction_perimeter}
Nbypass0 deg3 peak0b sn vss nmos_slvt l=20n nfin=390  $ about 15 ohm against 44
+ asej={390*junction_area} adej={390*junction_area} psej={390*junction_perimeter} pdej={390*junction_perimeter}

* code inverters
Ninv0n peak0b peak0 vss vss nmos_slvt l=20n nfin=1  $ 1 fin: static gates, the code moves rarely
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv0p peak0b peak0 vdd vdd pmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv1n peak1b peak1 vss vss nmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv1p peak1b peak1 vdd vdd pmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv2n peak2b peak2 vss vss nmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninv2p peak2b peak2 vdd vdd pmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* split tails
Ntailp sp ib vss vss nmos_slvt l=20n nfin=600  $ 2 uA a fin, 55 mV over V_DSAT at ss
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Ntailn sn ib vss vss nmos_slvt l=20n nfin=600  $ matches Ntailp
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Nbias ib ib vss vss nmos_slvt l=20n nfin=20  $ 40 uA in, 1:30 to each tail
+ asej={20*junction_area} adej={20*junction_area} psej={20*junction_perimeter} pdej={20*junction_perimeter}

* short-reach bias, a second diode beside Nbias
* The diode's gate is switched rather than its drain, so the switch carries no current.
Nlow ib lowgate vss vss nmos_slvt l=20n nfin=7  $ 7 fins beside 20 leave each tail three quarters, so the output stays near 0.55 V
+ asej={7*junction_area} adej={7*junction_area} psej={7*junction_perimeter} pdej={7*junction_perimeter}
Nlowpass ib lowbias lowgate vss nmos_slvt l=20n nfin=1  $ 1 fin: drives a gate only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlowoff lowgate lowbiasb vss vss nmos_slvt l=20n nfin=1  $ holds Nlow off in normal mode
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlowinvn lowbiasb lowbias vss vss nmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlowinvp lowbiasb lowbias vdd vdd pmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

Cwire_outp outp vss {0.15f*wire_scale}
Cwire_outn outn vss {0.15f*wire_scale}
Cwire_sp sp vss {0.15f*wire_scale}
Cwire_sn sn vss {0.15f*wire_scale}
Cwire_deg2 deg2 vss {0.15f*wire_scale}
Cwire_deg3 deg3 vss {0.15f*wire_scale}
Cwire_peak0b peak0b vss {0.15f*wire_scale}
Cwire_peak1b peak1b vss {0.15f*wire_scale}
Cwire_peak2b peak2b vss {0.15f*wire_scale}
Cwire_lowgate lowgate vss {0.15f*wire_scale}
Cwire_lowbiasb lowbiasb vss {0.15f*wire_scale}
.ends ctle_stage2
