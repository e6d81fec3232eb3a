* LNA core, drawn

.subckt lna_core rf g sn sp x fb out b2 b1 b0 gp gt gf vbs vdd vss
xinv rf g gp x sn sp vdd vss lna_inverter
xbank g b2 b1 b0 bank_n0 bank_n1a bank_n1b bank_n2a bank_n2b bank_n2c bank_n2d vss lna_trim_bank
xtia x fb y gt vdd vss lna_tia
xfol y out gf vbs vdd vss lna_follower
.ends lna_core
