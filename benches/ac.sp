* peal4c ac: gain, Q and f0 at code 5, open-loop gain, held operating point
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=5 settle_ms=5
.include $ROOT/benches/common/ac_response.inc
.end
