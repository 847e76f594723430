* First CTLE stage and the trim short

.subckt ctle_stage1 inp inn outp outn short ib vdd vss
* input pair
N1p outn inp sp vss nmos_slvt l=20n nfin=200  $ 200 fins: 1.1 mV sigma, 15 mS at 1.2 mA, 10 fF a leg
N1n outp inn sn vss nmos_slvt l=20n nfin=200  $ matches N1p

* loads
Rloadp vdd outp {160*res_scale}  $ 0.19 V drop puts the output near 0.5 V
Rloadn vdd outn {160*res_scale}  $ matches Rloadp

* degeneration
Rdegen sp sn {210*res_scale}  $ about -0.6 dB at DC
Cdegen sp sn {360f*cap_scale}  $ zero near 2 GHz, 6 dB of the peaking at 8 GHz

* split tails
Ntailp sp ib vss vss nmos_slvt l=20n nfin=300  $ 1.2 mA at 4 uA a fin, 0.17 V across it
Ntailn sn ib vss vss nmos_slvt l=20n nfin=300  $ matches Ntailp
Nbias ib ib vss vss nmos_slvt l=20n nfin=10  $ 40 uA in, 1:30 to each tail

* trim short, a transmission gate
Nshortn inp short inn vss nmos_slvt l=20n nfin=4  $ 4 fins: well under 1 fF on the inputs when open
Nshortp inp shortb inn vdd pmos_slvt l=20n nfin=4  $ carries the short near 0.45 V, where the NMOS is weak
Ninvn shortb short vss vss nmos_slvt l=20n nfin=1  $ 1 fin: drives one small gate
Ninvp shortb short vdd vdd pmos_slvt l=20n nfin=1  $ 1 fin: drives one small gate

Cwire_outp outp vss {0.15f*wire_scale}
Cwire_outn outn vss {0.15f*wire_scale}
Cwire_sp sp vss {0.15f*wire_scale}
Cwire_sn sn vss {0.15f*wire_scale}
Cwire_shortb shortb vss {0.15f*wire_scale}
.ends ctle_stage1
