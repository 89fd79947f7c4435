* ZAPEX current floor: {{device}} nfin={{nfin}} L={{l}} at {{temp_c}} C ({{process}})
* Nested sweep around VGS = 0 (VGS {{vgs_start}}..{{vgs_stop}} V inner, VDS 0..{{vds_stop}} V outer): at VGS = -0.2 V
* the channel is off, so what flows there is the gate-independent floor (GIDL, junction leakage).
* Source and bulk at 0; PMOS is swept with negative VGS/VDS (results are magnitudes).
.include {{model_card}}
.temp {{temp_c}}
.option reltol=1e-6
N1 d g 0 0 {{device}} l={{l}} nfin={{nfin}}
Vg g 0 0
Vd d 0 0
.save v(g) v(d) i(vd)
.dc Vg {{vgs_start}} {{vgs_stop}} {{vgs_step}} Vd 0 {{vds_stop}} {{vds_step}}
.end
