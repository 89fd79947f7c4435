* ZAPEX operating points of single devices on a model card ({{title}}) at {{temp_c}} C
* One instance per bias point, each with its own gate and drain sources (source and bulk at 0);
* the currents of the drain sources are read back from one .op (e.g. the model against its Python twin).
.include {{model_card}}
.temp {{temp_c}}
.option reltol={{reltol}} abstol=1e-18
{{instances}}
.op
.end
