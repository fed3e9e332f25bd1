* vce_lets.inc  VCE of every npn13G2 by terminal pair (inside .control)
* converter Q5/Q6, diodes Q7/Q8, rfcm replica
let q5p  = v(xdut.dxp)  - v(xdut.xcore.e5)
let q5n  = v(xdut.dxn)  - v(xdut.xcore.e6)
let q7p  = v(xdut.vls)  - v(xdut.dxp)
let q7n  = v(xdut.vls)  - v(xdut.dxn)
let qrep = v(xdut.xrfcm.nrep) - v(rfcm)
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
let q9   = v(xdut.xcore.ca)   - v(xdut.tail)
let q10  = v(xdut.xcore.cb)   - v(xdut.tail)
let q1   = v(xdut.qp)   - v(xdut.xcore.ca)
let q2   = v(xdut.qn)   - v(xdut.xcore.ca)
let q3   = v(xdut.qn)   - v(xdut.xcore.cb)
let q4   = v(xdut.qp)   - v(xdut.xcore.cb)
* rfcm clamp
let qcl  = v(xdut.vls)        - v(rfcm)
* IF common-mode reference: dVBE cell and the chain's diodes
let qfa  = v(xdut.xifcm.q1)
let qfa2 = v(xdut.xifcm.q2)   - v(xdut.xifcm.q1)
let qfb  = v(xdut.xifcm.cb)   - v(xdut.xifcm.eb)
let qfc  = v(vcc)             - v(xdut.xifcm.u)
