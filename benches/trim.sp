* trim: gain after the trim search at the corner's own temperature, the bank's coverage, and the span at that code

.include $ROOT/benches/divider_vco.inc

* the gain is a difference of two frequencies, so the ring's small bias at this tolerance cancels in it
.option method=trap reltol=1e-3
.include $ROOT/benches/trim_search.ctl

.control
let trim_code = chosen
let gain = gains[chosen]
let gain_code0 = gains[0]
let gain_code63 = gains[63]
let gain_error_pct = (gain/target - 1)*100
let below = target - gains[0]
let above = gains[63] - target
let coverage_pct = below/target*100
if above lt below
  let coverage_pct = above/target*100
end
let span_mhz = span_hz/1e6
let trim_runs = runs
print trim_code trim_runs gain_code0 gain_code63 gain
print gain_error_pct coverage_pct span_mhz
.endc
