* First CTLE stage, its input isolation and the trim short

.subckt ctle_stage1 inp inn cm outp outn short peak0 peak1 peak2 lowbias ib vdd vss
.param junction_area=9.18e-16 junction_perimeter=68n $ one fin: 27 by 34 nm, both 34 nm sides
* input pair
N1p outn gp sp vss nmos_slvt l=20n nfin=300  $ 300 fins: low V_GS keeps the tail out of triode at ss, about 12 fF a leg, 0.9 mV sigma
+ asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter}
N1n outp gn sn vss nmos_slvt l=20n nfin=300  $ matches N1p
+ asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter}

* loads
Rloadp vdd outp {150*res_scale}  $ 0.18 V drop, DC gain near -1 dB with the wider pair
Rloadn vdd outn {150*res_scale}  $ matches Rloadp

* degeneration, a string whose segments the code bypasses
Rdegen2 sp deg2 {176*res_scale}  $ in at peak2
Rdegen1 deg2 deg3 {88*res_scale}  $ in at peak1
Rdegen0 deg3 sn {44*res_scale}  $ in at peak0
Cdegen sp sn {262f*cap_scale}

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
Ntailp sp ib vss vss nmos_slvt l=20n nfin=600  $ 2 uA a fin keeps V_DSAT near 0.11 V at ss
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Ntailn sn ib vss vss nmos_slvt l=20n nfin=600  $ matches Ntailp
+ asej={600*junction_area} adej={600*junction_area} psej={600*junction_perimeter} pdej={600*junction_perimeter}
Nbias ib ib vss vss nmos_slvt l=20n nfin=20  $ 40 uA in, 1:30 to each tail
+ asej={20*junction_area} adej={20*junction_area} psej={20*junction_perimeter} pdej={20*junction_perimeter}

* short-reach bias, a second diode beside Nbias
* The diode's gate is switched rather than its drain, so the switch carries no current.
Nlow ib lowgate vss vss nmos_slvt l=20n nfin=20  $ matches Nbias, which halves each tail
+ asej={20*junction_area} adej={20*junction_area} psej={20*junction_perimeter} pdej={20*junction_perimeter}
Nlowpass ib lowbias lowgate vss nmos_slvt l=20n nfin=1  $ 1 fin: drives a gate only
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlowoff lowgate lowbiasb vss vss nmos_slvt l=20n nfin=1  $ holds Nlow off in normal mode
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlowinvn lowbiasb lowbias vss vss nmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}
Nlowinvp lowbiasb lowbias vdd vdd pmos_slvt l=20n nfin=1
+ asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter}

* input isolation, open while the trim short is closed
* The pads see the far end through about 50 ohm differential, which no short
* there can overcome, so the trim short acts on the pair's gates behind these
* switches. The PMOS carries most of the signal at the 0.45 V common mode.
Nisopn inp shortb gp vss nmos_slvt l=20n nfin=32  $ with Nisopp 120 ohm at tt and 180 at ss, against 12 fF of gate
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nisopp inp shortd gp vdd pmos_slvt l=20n nfin=64  $ twice the NMOS: 0.2 V more overdrive per fin, and 0.3 dB of return loss at ss
+ asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter}
Nisonn inn shortb gn vss nmos_slvt l=20n nfin=32  $ matches Nisopn
+ asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter}
Nisonp inn shortd gn vdd pmos_slvt l=20n nfin=64  $ matches Nisopp
+ asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter}

* trim short, both gates to the termination's centre tap
* The tap holds the pads' own common mode, so the pair trims at the operating
* point it runs at.
Ntiepn gp shortd cm vss nmos_slvt l=20n nfin=4  $ 4 fins: settles the gates in tens of picoseconds, little load when open
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Ntiepp gp shortb cm vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Ntienn gn shortd cm vss nmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Ntienp gn shortb cm vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

* short drivers
Ninvn shortb short vss vss nmos_slvt l=20n nfin=4  $ 4 fins: about 40 fins of switch gate, the short moves only at training
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Ninvp shortb short vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nbufn shortd shortb vss vss nmos_slvt l=20n nfin=4  $ 4 fins: about 70 fins of switch gate
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
Nbufp shortd shortb vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}

Cwire_outp outp vss {0.15f*wire_scale}
Cwire_outn outn vss {0.15f*wire_scale}
Cwire_sp sp vss {0.15f*wire_scale}
Cwire_sn sn vss {0.15f*wire_scale}
Cwire_shortb shortb vss {0.15f*wire_scale}
Cwire_shortd shortd vss {0.15f*wire_scale}
Cwire_gp gp vss {0.15f*wire_scale}
Cwire_gn gn vss {0.15f*wire_scale}
Cwire_deg2 deg2 vss {0.15f*wire_scale}
Cwire_deg3 deg3 vss {0.15f*wire_scale}
Cwire_peak0b peak0b vss {0.15f*wire_scale}
Cwire_peak1b peak1b vss {0.15f*wire_scale}
Cwire_peak2b peak2b vss {0.15f*wire_scale}
Cwire_lowgate lowgate vss {0.15f*wire_scale}
Cwire_lowbiasb lowbiasb vss {0.15f*wire_scale}
.ends ctle_stage1
