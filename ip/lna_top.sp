* LNA top level

.subckt lna_top rfin out iref b2 b1 b0 vdd vss
xcore rf g sn sp out b2 b1 b0 gp gt gf vbs vdd vss lna_core
xbias iref g gp gt gf vbs vdd vss lna_bias

* gate inductor: Im(Zin) = 0 at 2.44 GHz at mid code
xlg rfin rf inductor_q10 l=7.0n
* source inductors, separate: 3.46 nH sits at the code-4 Re(Zin) peak of the input network
xlsn sn vss inductor_q10 l=3.46n
xlsp vdd sp inductor_q10 l=3.46n
.ends lna_top
