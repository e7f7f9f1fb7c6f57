* frozen preset state of the settling run at tt, wire 1, band 4, written by speed/freeze_settle.py
* at commit d73595c; it must not follow design changes
.ic v(band0)=0
.ic v(band1)=0
.ic v(band2)=0.7
.ic v(dz_en)=0.7
.ic v(fbk8)=0
.ic v(fll_en)=0
.ic v(preset)=0
.ic v(ref)=0
.ic v(ss_en)=0
.ic v(vctrl)=0.376262
.ic v(vdd)=0.7
.ic v(wide)=0
.ic v(wide_clr)=0
.ic v(xmajor.dn)=0
.ic v(xmajor.dummy1)=0.7
.ic v(xmajor.dummy3)=0.7
.ic v(xmajor.dummy5)=0.000116346
.ic v(xmajor.dummy6)=0.000116346
.ic v(xmajor.dummy7)=0.000116346
.ic v(xmajor.fbk)=0
.ic v(xmajor.ibias_cp)=0.355445
.ic v(xmajor.ibias_ring)=0.426268
.ic v(xmajor.ibias_ss)=0.355445
.ic v(xmajor.pulse)=1.05774e-07
.ic v(xmajor.pulseb)=0.7
.ic v(xmajor.samp)=0.7
.ic v(xmajor.sampb)=1.33685e-07
.ic v(xmajor.tap0)=0.00011635
.ic v(xmajor.tap1)=0.7
.ic v(xmajor.tap2)=0.7
.ic v(xmajor.tap3)=0.7
.ic v(xmajor.tap4)=0.7
.ic v(xmajor.tap5)=0.000116346
.ic v(xmajor.tap6)=0.000116346
.ic v(xmajor.tap7)=0.000116346
.ic v(xmajor.up)=0
.ic v(xmajor.vmid)=0.350641
.ic v(xmajor.vsn)=0.7
.ic v(xmajor.vsp)=0.000116379
.ic v(xmajor.xbias.mirror)=0.372832
.ic v(xmajor.xbias.nbias)=0.395089
.ic v(xmajor.xbias.pbias)=0.34445
.ic v(xmajor.xbias.pcas)=0.346704
.ic v(xmajor.xbias.pout)=0.304235
.ic v(xmajor.xbias.pring)=0.352937
.ic v(xmajor.xbias.sense)=0.677117
.ic v(xmajor.xbias.src)=0.085941
.ic v(xmajor.xbias.src_copy)=0.0866895
.ic v(xmajor.xbias.tail)=0.137346
.ic v(xmajor.xbias.vref)=0.35
.ic v(xmajor.xbias.xcp)=0.62029
.ic v(xmajor.xbias.xout)=0.619772
.ic v(xmajor.xbias.xring)=0.613405
.ic v(xmajor.xbias.xring_diode)=0.612975
.ic v(xmajor.xbias.xss)=0.62029
.ic v(xmajor.xfilter.presetb)=0.7
.ic v(xmajor.xfilter.vc1)=0.376262
.ic v(xmajor.xpulser.active)=0.7
.ic v(xmajor.xpulser.done1)=1.09094e-07
.ic v(xmajor.xpulser.drain1)=0.699997
.ic v(xmajor.xpulser.drain2)=3.00248e-06
.ic v(xmajor.xpulser.nandx)=6.11888e-08
.ic v(xmajor.xpulser.refb)=0.7
.ic v(xmajor.xpulser.reft)=1.30496e-07
.ic v(xmajor.xpulser.start)=1.11066e-07
.ic v(xmajor.xpulser.startb)=0.7
.ic v(xmajor.xpulser.timing1)=0.699999
.ic v(xmajor.xpulser.timing2)=4.21605e-07
.ic v(xmajor.xpulser.wait1)=0.7
.ic v(xmajor.xsscp.inn)=0.7
.ic v(xmajor.xsscp.inp)=0.000116379
.ic v(xmajor.xsspd.shn)=0.7
.ic v(xmajor.xsspd.shp)=0.000116377
