* Lumped inductor models for the tank and the tail filter

* TANK INDUCTOR
* Two coupled halves give 2 nH differential. Each half carries 1.53 ohm, Q 10 at 2.44 GHz and 27 C.
* TopMetal2 moves the resistance by 3800 ppm/K, so Q is 13.4 at -40 C and 8.2 at 85 C.
* The coupling k = 0.5 sets only common-mode behaviour and is an assumption of the model.
.subckt ind_tank tankp tankn centre
Lp tankp midp 0.667n
Rp midp centre 1.53 tc1=3.8e-3
Ln centre midn 0.667n
Rn midn tankn 1.53 tc1=3.8e-3
Kpn Lp Ln 0.5
.ends ind_tank

* TAIL INDUCTOR
* Q 8 at 4.88 GHz and 27 C, with the same temperature coefficient
.subckt ind_tail a b l=3n
Lt a mid {l}
Rt mid b {2*3.14159265*4.88e9*l/8} tc1=3.8e-3
.ends ind_tail
