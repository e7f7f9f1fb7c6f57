.subckt sspd inp inn samp sampb vsp vsn vdd vss
rshapep inp rampp {7k*rfac}
cshapep rampp vss {20f*cfac}
rshapen inn rampn {7k*rfac}
cshapen rampn vss {20f*cfac}
sp rampp vsp samp vss track
sn rampn vsn samp vss track
choldp vsp vss {10f*cfac}
choldn vsn vss {10f*cfac}
.model track sw vt={vdd/2} vh=0.01 ron=500 roff=1e12
.ends sspd
