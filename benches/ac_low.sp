* peal4c ac_low: gain, Q and f0 at code 0, the lowest centre frequency
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=0 settle_ms=5
.include $ROOT/benches/common/ac_response.inc
.end
