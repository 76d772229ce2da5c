* peal4c tune: response at every code, in one run so that mismatch stays fixed
.include $ROOT/spice/peal4c.spice
.include $ROOT/benches/common/analog_io.inc

Vdd vdd 0 {vdd}
Vmic mic_src 0 dc 0 ac 1
Vsettle settle 0 0
Vtest test_en 0 0

* code lines as fractions of the supply, through 1 kOhm each; the loop sets the gains
Ecode5 c5 0 vdd 0 0
Ecode4 c4 0 vdd 0 0
Ecode3 c3 0 vdd 0 0
Ecode2 c2 0 vdd 0 0
Ecode1 c1 0 vdd 0 0
Ecode0 c0 0 vdd 0 0
Rcode5 c5 code5 1k
Rcode4 c4 code4 1k
Rcode3 c3 code3 1k
Rcode2 c2 code2 1k
Rcode1 c1 code1 1k
Rcode0 c0 code0 1k

xdut in out pin iref test_en settle code5 code4 code3 code2 code1 code0 vdd 0 peal4c

* Each code is set by alter, with no reset, so that its operating point starts from the
* previous code's. A reset before every code made Newton, gmin and source stepping fail
* at a few codes on the extracted core, and which codes failed moved with small deck changes.
* ngspice reports a fallback to a transient operating point only in the log, so
* every code's part of it starts with a marker that the post script splits on.
.control
* In every code of the runs at the three corners, Newton spent its 1000 iterations (itl1 of
* the sign-off options) without converging and gmin stepping then solved; noopiter starts
* at gmin stepping, which gave the same responses to 4e-9 in a scratch run at tt, code 0 to 7,
* in 60% of the time
option noopiter
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  echo "tune_code $c"
  let k = $c
  alter @ecode0[gain] = k - 2 * floor(k / 2)
  alter @ecode1[gain] = floor(k / 2) - 2 * floor(k / 4)
  alter @ecode2[gain] = floor(k / 4) - 2 * floor(k / 8)
  alter @ecode3[gain] = floor(k / 8) - 2 * floor(k / 16)
  alter @ecode4[gain] = floor(k / 16) - 2 * floor(k / 32)
  alter @ecode5[gain] = floor(k / 32) - 2 * floor(k / 64)
  ac dec 20 50 50k
  wrdata tune_ac_{$c}.txt mag(v(out))
end
echo "tune_end"
.endc
.end
