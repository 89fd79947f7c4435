* ZAPEX DC operating point: {{device}} nfin={{nfin}} L={{l}} at {{temp_c}} C, VGS={{vgs}} V, VDS={{vds}} V
* Source and bulk at 0; PMOS biased with negative VGS/VDS.
.include {{model_card}}
.temp {{temp_c}}
.option reltol=1e-6
N1 d g 0 0 {{device}} l={{l}} nfin={{nfin}}
Vg g 0 {{vgs}}
Vd d 0 {{vds}}
.save v(g) v(d) i(vd)
.op
.end
