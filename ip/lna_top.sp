* LNA top level

* transresistance loop open between x and fb, for the loop bench
.subckt lna_open rfin out iref b2 b1 b0 x fb vdd vss
xcore rf g sn sp x fb out b2 b1 b0 gp gt gf vbs vdd vss lna_core
xbias iref g gp gt gf vbs vdd vss lna_bias

* gate inductor: Im(Zin) = 0 at 2.44 GHz at mid code
xlg rfin rf inductor_q10 l=7.0n
* source inductors, separate: 3.46 nH sits at the code-4 Re(Zin) peak of the input network
xlsn sn vss inductor_q10 l=3.46n
xlsp vdd sp inductor_q10 l=3.46n
.ends lna_open

* loop closed: fb joined to x outside the drawn core
.subckt lna_top rfin out iref b2 b1 b0 vdd vss
xamp rfin out iref b2 b1 b0 x x vdd vss lna_open
.ends lna_top
