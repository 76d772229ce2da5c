* peal4c ac_low: gain, Q and f0 at code 1, the code nearest 500 Hz at tt
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=1 settle_ms=5
.include $ROOT/benches/common/ac_response.inc
.end
