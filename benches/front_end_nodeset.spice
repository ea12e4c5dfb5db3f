* operating-point guesses for the noise and psrr decks
* Newton converges from these at tt and fast (40 kHz mode, trim code 4, B = 1), and
* source stepping takes over where it does not. The values are the tt operating point.

* bias
.nodeset v(ib1)=0.26 v(ib2)=0.26 v(xbias.n2)=0.22 v(xbias.ns)=0.07 v(xbias.pu)=1.09
.nodeset v(xbias.r1)=0.06 v(xbias.r2)=0.037 v(xbias.r3)=0.018 v(xbias.vc)=0.44 v(xbias.vn)=0.26
.nodeset v(xbias.vp)=0.71 v(xbias.x)=0

* first integrator ota
.nodeset v(x1.xloop.xota.cma)=0.74 v(x1.xloop.xota.cmb)=0.74 v(x1.xloop.xota.cmctl)=0.41 v(x1.xloop.xota.cmd)=0.41 v(x1.xloop.xota.cmsense)=0.6
.nodeset v(x1.xloop.xota.cmtail)=0.37 v(x1.xloop.xota.firstn)=0.77 v(x1.xloop.xota.firstp)=0.75 v(x1.xloop.xota.lb)=0.63 v(x1.xloop.xota.rt)=0.31
.nodeset v(x1.xloop.xota.tail)=0.4 v(x1.xloop.xota.zn)=0.77 v(x1.xloop.xota.zp)=0.75

* second integrator ota
.nodeset v(x2.xloop.xota.cma)=0.74 v(x2.xloop.xota.cmb)=0.74 v(x2.xloop.xota.cmctl)=0.41 v(x2.xloop.xota.cmd)=0.41 v(x2.xloop.xota.cmsense)=0.6
.nodeset v(x2.xloop.xota.cmtail)=0.37 v(x2.xloop.xota.firstn)=0.76 v(x2.xloop.xota.firstp)=0.76 v(x2.xloop.xota.lb)=0.63 v(x2.xloop.xota.rt)=0.31
.nodeset v(x2.xloop.xota.tail)=0.4 v(x2.xloop.xota.zn)=0.76 v(x2.xloop.xota.zp)=0.76

* slow dac gates and legs
.nodeset v(xdac.en0)=0.6 v(xdac.en1)=0.8 v(xdac.ep0)=0.6 v(xdac.ep1)=0.4 v(xdac.modeb)=0
.nodeset v(xdac.n0a)=0.6 v(xdac.n0b)=0.6 v(xdac.n0c)=0.6 v(xdac.n1a)=0.75 v(xdac.n1b)=0.7
.nodeset v(xdac.n1c)=0.65 v(xdac.ngn0)=0 v(xdac.ngn1)=0 v(xdac.ngp0)=0 v(xdac.ngp1)=1.2
.nodeset v(xdac.p0a)=0.6 v(xdac.p0b)=0.6 v(xdac.p0c)=0.6 v(xdac.p1a)=0.45 v(xdac.p1b)=0.5
.nodeset v(xdac.p1c)=0.55 v(xdac.pgn0)=1.2 v(xdac.pgn1)=0 v(xdac.pgp0)=1.2 v(xdac.pgp1)=1.2
.nodeset v(xdac.xcn0.ngb)=1.2 v(xdac.xcn0.ngx)=1.2 v(xdac.xcn0.pgb)=0 v(xdac.xcn0.pgx)=1.2 v(xdac.xcn0.xnd.x1)=0.05
.nodeset v(xdac.xcn0.xnd.x2)=0 v(xdac.xcn0.xnu.x1)=1.03 v(xdac.xcn0.xnu.x2)=0 v(xdac.xcn1.ngb)=1.2 v(xdac.xcn1.ngx)=1.2
.nodeset v(xdac.xcn1.pgb)=1.2 v(xdac.xcn1.pgx)=0 v(xdac.xcn1.xnd.x1)=0.21 v(xdac.xcn1.xnd.x2)=0.21 v(xdac.xcn1.xnu.x1)=0
.nodeset v(xdac.xcn1.xnu.x2)=0 v(xdac.xcp0.ngb)=1.2 v(xdac.xcp0.ngx)=1.2 v(xdac.xcp0.pgb)=0 v(xdac.xcp0.pgx)=1.2
.nodeset v(xdac.xcp0.xnd.x1)=1.03 v(xdac.xcp0.xnd.x2)=0 v(xdac.xcp0.xnu.x1)=0.05 v(xdac.xcp0.xnu.x2)=0 v(xdac.xcp1.ngb)=0
.nodeset v(xdac.xcp1.ngx)=0 v(xdac.xcp1.pgb)=0 v(xdac.xcp1.pgx)=1.2 v(xdac.xcp1.xnd.x1)=0 v(xdac.xcp1.xnd.x2)=0
.nodeset v(xdac.xcp1.xnu.x1)=0.21 v(xdac.xcp1.xnu.x2)=0.21
