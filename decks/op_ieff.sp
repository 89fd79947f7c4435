* ZAPEX effective-current operating points: {{device}} nfin={{nfin}} L={{l}} at {{temp_c}} C ({{process}})
* One independent copy of the device per bias point (source and bulk at 0), solved in a single .op.
* PMOS copies get negative VGS/VDS (results are magnitudes); point k is read from i(vdk).
.include {{model_card}}
.temp {{temp_c}}
.option reltol=1e-6
{{bias_instances}}
.op
.end
