.subckt loop_filter vctrl preset vmid vdd vss
r1 vctrl vc1 {12k*rfac}
c1 vc1 vss {53.2p*cfac}
c2 vctrl vss {0.55p*cfac}
spreset vctrl vmid preset vss close
.model close sw vt={vdd/2} vh=0.01 ron=1k roff=1e12
.ends loop_filter
