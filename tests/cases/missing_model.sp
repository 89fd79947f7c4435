* Planted fault: an instance of a model the kit card does not define (nmos_xvt).
.include {{model_card}}
N1 d g 0 0 nmos_xvt l=20n nfin=1
Vg g 0 0.3
Vd d 0 0.3
.op
.end
