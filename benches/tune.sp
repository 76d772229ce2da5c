* peal4c tune: response at every code, in one run so that mismatch stays fixed
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc
.include $ROOT/benches/common/static_code.inc

.param code=0

Vmic mic_src 0 dc 0 ac 1
Vsettle settle 0 0
Vtest test_en 0 0

* KLU, with the shunt of the sign-off options, finds every code's operating point at the
* three corners; Sparse's Newton, gmin and source stepping failed at a few codes that moved
* with small deck changes
.options klu

* ngspice reports a fallback to a transient operating point only in the log, so
* every code's part of it starts with a marker that the post script splits on.
.control
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  echo "tune_code $c"
  alterparam code = $c
  reset
  ac dec 40 20 100k
  wrdata tune_ac_{$c}.txt mag(v(out))
end
echo "tune_end"
.endc
.end
