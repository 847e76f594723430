* First CTLE stage and the trim short

.subckt ctle_stage1 inp inn outp outn short ib vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides
* input pair
N1p outn inp sp vss nmos_slvt l=20n nfin=300  $ 300 fins: low V_GS keeps the tail out of triode at ss, about 12 fF a leg, 0.9 mV sigma
+ asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter}
N1n outp inn sn vss nmos_slvt l=20n nfin=300  $ matches N1p
+ asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter}

* loads
Rloadp vdd outp {150*res_scale}  $ 0.18 V drop, DC gain near -1 dB with the wider pair
Rloadn vdd outn {150*res_scale}  $ matches Rloadp

* degeneration
Rdegen sp sn {210*res_scale}  $ about -0.6 dB at DC
Cdegen sp sn {270f*cap_scale}  $ zero near 2.8 GHz, peaking 12.5 dB at 8 GHz with stage 2

* split tails
Ntailp sp ib vss vss nmos_slvt l=20n nfin=600  $ 2 uA a fin keeps V_DSAT near 0.11 V at ss
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Ntailn sn ib vss vss nmos_slvt l=20n nfin=600  $ matches Ntailp
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Nbias ib ib vss vss nmos_slvt l=20n nfin=20  $ 40 uA in, 1:30 to each tail
+ asej={20*junction_area} adej={20*junction_area} psej={20*junction_perimeter} pdej={20*junction_perimeter}

* trim short, a transmission gate
Nshortn inp short inn vss nmos_slvt l=20n nfin=4  $ 4 fins: well under 1 fF on the inputs when open
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nshortp inp shortb inn vdd pmos_slvt l=20n nfin=4  $ carries the short near 0.45 V, where the NMOS is weak
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Ninvn shortb short vss vss nmos_slvt l=20n nfin=1  $ 1 fin: drives one small gate
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Ninvp shortb short vdd vdd pmos_slvt l=20n nfin=1  $ 1 fin: drives one small gate
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

Cwire_outp outp vss {0.15f*wire_scale}
Cwire_outn outn vss {0.15f*wire_scale}
Cwire_sp sp vss {0.15f*wire_scale}
Cwire_sn sn vss {0.15f*wire_scale}
Cwire_shortb shortb vss {0.15f*wire_scale}
.ends ctle_stage1
