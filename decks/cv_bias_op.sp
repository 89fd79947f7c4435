* ZAPEX C-V of a cell node: small-signal AC at a list of DC bias points ({{title}}) at {{temp_c}} C
* Capacitance = Im(I)/(2 pi f) of the AC current of the probed source. Per bias point two plots: the operating
* point (every DC source's current, checked against a physical bound: zapex.predict.cv.check_operating_points)
* and the AC point.
.include {{model_card}}
.temp {{temp_c}}
{{circuit}}
.control
set appendwrite
foreach vb {{bias_list}}
  alter {{bias_source}} dc = $vb
  op
  write out.raw {{op_saves}}
  ac lin 1 {{freq_hz}} {{freq_hz}}
  write out.raw {{saves}}
end
.endc
.end
