* peal4c ac_high: gain, Q and f0 at code 63, the highest code
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=63 settle_ms=5
.include $ROOT/benches/common/ac_response.inc
.end
