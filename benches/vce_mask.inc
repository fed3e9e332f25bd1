* vce_mask.inc  the transient's VCE split into active and power-down spans
let a5p = q5p*act
let a5n = q5n*act
let a7p = q7p*act
let a7n = q7n*act
let arep = qrep*act
let a11 = q11*act
let a12 = q12*act
let a13 = q13*act
let a14 = q14*act
let al1n = l1n*act
let al1p = l1p*act
let al2n = l2n*act
let al2p = l2p*act
let a9 = q9*act
let a10 = q10*act
let a1 = q1*act
let a2 = q2*act
let a3 = q3*act
let a4 = q4*act
let acl = qcl*act
let afa = qfa*act
let afa2 = qfa2*act
let afb = qfb*act
let afc = qfc*act
wrdata vce_tran_active.dat a5p a5n a7p a7n arep a11 a12 a13 a14 al1n al1p al2n al2p a9 a10 a1 a2 a3 a4 acl afa afa2 afb afc
let p5p = q5p*pd
let p5n = q5n*pd
let p7p = q7p*pd
let p7n = q7n*pd
let prep = qrep*pd
let p11 = q11*pd
let p12 = q12*pd
let p13 = q13*pd
let p14 = q14*pd
let pl1n = l1n*pd
let pl1p = l1p*pd
let pl2n = l2n*pd
let pl2p = l2p*pd
let p9 = q9*pd
let p10 = q10*pd
let p1 = q1*pd
let p2 = q2*pd
let p3 = q3*pd
let p4 = q4*pd
let pcl = qcl*pd
let pfa = qfa*pd
let pfa2 = qfa2*pd
let pfb = qfb*pd
let pfc = qfc*pd
wrdata vce_tran_pd.dat p5p p5n p7p p7n prep p11 p12 p13 p14 pl1n pl1p pl2n pl2p p9 p10 p1 p2 p3 p4 pcl pfa pfa2 pfb pfc
