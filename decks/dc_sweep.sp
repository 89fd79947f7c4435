* ZAPEX DC sweep: {{device}} nfin={{nfin}} L={{l}} at {{temp_c}} C ({{process}})
* Source and bulk at 0; PMOS is swept with negative VGS/VDS (results are magnitudes).
* Nested sweep: VGS inner, VDS outer -> rows ordered VDS-major.
.include {{model_card}}
.temp {{temp_c}}
.option reltol=1e-6
N1 d g 0 0 {{device}} l={{l}} nfin={{nfin}}
Vg g 0 0
Vd d 0 0
.save v(g) v(d) i(vd)
.dc Vg 0 {{vgs_stop}} {{vgs_step}} Vd 0 {{vds_stop}} {{vds_step}}
.end
