.subckt bias ibias_ring ibias_cp ibias_ss vmid vdd vss
iring vdd ibias_ring 26u
icp vdd ibias_cp 10u
iss vdd ibias_ss 10u
rtop vdd vmid 100k
rbottom vmid vss 100k
.ends bias
