* Tank coil, pi model (the kit has no inductor model)

* 0.8 nH differential with series loss for Q 10 at 6.4 GHz, 30 fF per end to substrate
.subckt coil p n
.param lcoil=0.8n qcoil=10 fq=6.4g
lwind p mid {lcoil}
rwind mid n {2*3.14159265*fq*lcoil/qcoil}
csubp p 0 30f
csubn n 0 30f
.ends coil
