* ZAPEX gm/ID sweep: {{device}} nfin={{nfin}} L={{l}} at {{temp_c}} C ({{process}}), VDS fixed at {{vds}} V
* Source and bulk at 0; PMOS is swept with negative VGS/VDS (results are magnitudes).
* Single VGS sweep at one VDS (gm/ID method in the linear region, thesis Annex A).
.include {{model_card}}
.temp {{temp_c}}
.option reltol=1e-6
N1 d g 0 0 {{device}} l={{l}} nfin={{nfin}}
Vg g 0 0
Vd d 0 {{vds}}
.save v(g) i(vd)
.dc Vg {{vgs_start}} {{vgs_stop}} {{vgs_step}}
.end
