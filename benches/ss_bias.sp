major bias operating point with the loads it sees in the characteristic run
* run by benches/ssblocks.py, or alone with ngspice -b in a run folder that holds header.spice
* (models and corner) and cells.spice (the leaf cells)

.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* bias, each output into the input diode of the block it feeds
xbias ibias_ring ibias_cp ibias_ss vmid vdd vss bias
Nring_load ibias_ring ibias_ring vss vss nmos_rvt l=40n nfin=6
Ncp_load ibias_cp ibias_cp vss vss nmos_rvt l=40n nfin=2
vbias ibias_ss ibias 0
Nss_load ibias ibias vss vss nmos_rvt l=20n nfin=4

.op

.control
set wr_singlescale
set wr_vecnames
run
wrdata bias.txt all
echo MAJOR END
.endc
.end
