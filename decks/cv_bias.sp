* ZAPEX C-V: small-signal AC at a list of DC bias points ({{title}}) at {{temp_c}} C
* Capacitance = Im(I)/(2 pi f) of the AC current of the probed source; one plot per bias point.
.include {{model_card}}
{{netlist_include}}
.temp {{temp_c}}
{{circuit}}
.control
set appendwrite
foreach vb {{bias_list}}
  alter {{bias_source}} dc = $vb
  ac lin 1 {{freq_hz}} {{freq_hz}}
  write out.raw {{saves}}
end
.endc
.end
