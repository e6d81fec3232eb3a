* LNA top level

* transresistance loop open between x and fb, and each servo loop and the clamp loop of the bias
* between its replica output and its sense input, for the loop and servo benches
.subckt lna_open rfin out iref en b2 b1 b0 x fb xn1 sense1 xp1 sense2 xp2 sense3 fr sense4 vdd vss
xcore rf g sn sp x fb out b2 b1 b0 gp gt gf vbs vdd vss lna_core
xbias iref en g gp gt gf vbs xn1 sense1 xp1 sense2 xp2 sense3 fr sense4 vdd vss lna_bias

* gate inductor: Im(Zin) = 0 near 2.44 GHz at mid code on the extracted core
xlg rfin rf inductor_q10 l=6.0n
* source inductors, separate: 3.46 nH sits at the code-4 Re(Zin) peak of the input network
xlsn sn vss inductor_q10 l=3.46n
xlsp vdd sp inductor_q10 l=3.46n
.ends lna_open

* loops closed: fb joined to x outside the drawn core, each sense input to its replica output
.subckt lna_top rfin out iref en b2 b1 b0 vdd vss
xamp rfin out iref en b2 b1 b0 x x xn1 xn1 xp1 xp1 xp2 xp2 fr fr vdd vss lna_open
.ends lna_top
