* defined start of the nominal run: vctrl at the lock point, the ring running, the divider in its count
.ic v(vctrl)={vc} v(xfilter.vc1)={vc}
.ic v(n0)={vdd} v(n1)=0 v(n2)=0 v(n3)=0
.ic v(n4)=0 v(n5)={vdd} v(n6)={vdd} v(n7)={vdd}

* the divider's dynamic nodes have no dc solution, so it starts from a state of its count
.ic v(xdivider.in_b)=0 v(xdivider.clk1)={vdd} v(xdivider.a1)={vdd} v(xdivider.q1)=0 v(xdivider.x1)=0 v(xdivider.y1)={vdd} v(xdivider.b1)=0 v(xdivider.e1)=0
.ic v(xdivider.clk2)={vdd} v(xdivider.a2)={vdd} v(xdivider.q2)=0 v(xdivider.x2)=0 v(xdivider.y2)={vdd} v(xdivider.b2)=0 v(xdivider.e2)=0
.ic v(xdivider.clk3)={vdd} v(xdivider.a3)={vdd} v(xdivider.q3)=0 v(xdivider.x3)=0 v(xdivider.y3)={vdd} v(xdivider.b3)=0 v(xdivider.e3)=0
.ic v(xdivider.clk4)={vdd} v(xdivider.a4)={vdd} v(xdivider.q4)={vdd} v(xdivider.x4)=0 v(xdivider.y4)=0 v(xdivider.b4)=0 v(xdivider.e4)={vdd}
.ic v(xdivider.fbk8_b)={vdd} v(fbk8)=0 v(xdivider.fbk_b)=0 v(fbk)={vdd}
