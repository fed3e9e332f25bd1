* vce_lets.inc  VCE of every npn13G2 by terminal pair (inside .control)
* converter Q5/Q6, diodes Q7/Q8, rfcm replica
let q5p  = v(xdut.xconv.dxp)  - v(xdut.xconv.e5)
let q5n  = v(xdut.xconv.dxn)  - v(xdut.xconv.e6)
let q7p  = v(xdut.xconv.vls)  - v(xdut.xconv.dxp)
let q7n  = v(xdut.xconv.vls)  - v(xdut.xconv.dxn)
let qrep = v(xdut.xconv.nrep) - v(rfcm)
* followers and their collector diodes
let q11  = v(xdut.xbuf.cfp)   - v(ifp)
let q12  = v(xdut.xbuf.cfn)   - v(ifn)
let q13  = v(vcc)             - v(xdut.xbuf.cfp)
let q14  = v(vcc)             - v(xdut.xbuf.cfn)
* limiter: stage 1 with its steering pair, stage 2
let l1n  = v(xdut.xlo.o1n)    - v(xdut.t1)
let l1p  = v(xdut.xlo.o1p)    - v(xdut.t1)
let l2n  = v(xdut.loqn)       - v(xdut.t2)
let l2p  = v(xdut.loqp)       - v(xdut.t2)
* lower pair and quad
let q9   = v(xdut.xquad.ca)   - v(xdut.tail)
let q10  = v(xdut.xquad.cb)   - v(xdut.tail)
let q1   = v(xdut.xquad.qp)   - v(xdut.xquad.ca)
let q2   = v(xdut.xquad.qn)   - v(xdut.xquad.ca)
let q3   = v(xdut.xquad.qn)   - v(xdut.xquad.cb)
let q4   = v(xdut.xquad.qp)   - v(xdut.xquad.cb)
