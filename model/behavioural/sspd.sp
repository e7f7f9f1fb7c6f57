.subckt sspd inp inn samp sampb vsp vsn vdd vss
rshapep inp rampp {13k*rfac}
cshapep rampp vss {3f*cfac}
rshapen inn rampn {13k*rfac}
cshapen rampn vss {3f*cfac}
sp rampp vsp samp vss track
sn rampn vsn samp vss track
choldp vsp vss {5f*cfac}
choldn vsn vss {5f*cfac}
.model track sw vt={vdd/2} vh=0.01 ron=500 roff=1e12
.ends sspd
