* Second CTLE stage, drives the eight slicers

.subckt ctle_stage2 inp inn outp outn ib vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides
* input pair
N1p outn inp sp vss nmos_slvt l=20n nfin=200  $ 200 fins: 15 mS at 1.2 mA, 10 fF load on the first stage
+ asej={200*junction_area} adej={200*junction_area} psej={200*junction_perimeter} pdej={200*junction_perimeter}
N1n outp inn sn vss nmos_slvt l=20n nfin=200  $ matches N1p
+ asej={200*junction_area} adej={200*junction_area} psej={200*junction_perimeter} pdej={200*junction_perimeter}

* loads
Rloadp vdd outp {160*res_scale}  $ output near 0.5 V for the NMOS StrongARM inputs
Rloadn vdd outn {160*res_scale}  $ matches Rloadp

* degeneration
Rdegen sp sn {210*res_scale}  $ about -0.6 dB at DC
Cdegen sp sn {360f*cap_scale}  $ zero near 2 GHz, 6 dB of the peaking at 8 GHz

* split tails
Ntailp sp ib vss vss nmos_slvt l=20n nfin=600  $ 2 uA a fin, 55 mV over V_DSAT at ss
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Ntailn sn ib vss vss nmos_slvt l=20n nfin=600  $ matches Ntailp
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Nbias ib ib vss vss nmos_slvt l=20n nfin=20  $ 40 uA in, 1:30 to each tail
+ asej={20*junction_area} adej={20*junction_area} psej={20*junction_perimeter} pdej={20*junction_perimeter}

Cwire_outp outp vss {0.15f*wire_scale}
Cwire_outn outn vss {0.15f*wire_scale}
Cwire_sp sp vss {0.15f*wire_scale}
Cwire_sn sn vss {0.15f*wire_scale}
.ends ctle_stage2
