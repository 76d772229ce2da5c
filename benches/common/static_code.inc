* peal4c testbench: steady supply and static code lines through 1 kOhm each
* A bench that includes it sets .param code and drives settle and test_en.

Vdd vdd 0 {vdd}

* code lines at logic levels, each through 1 kOhm
Vcode5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vcode4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0 c0 0 {vdd*(code-2*floor(code/2))}
Rcode5 c5 code5 1k
Rcode4 c4 code4 1k
Rcode3 c3 code3 1k
Rcode2 c2 code2 1k
Rcode1 c1 code1 1k
Rcode0 c0 code0 1k

xdut in out pin iref test_en settle code5 code4 code3 code2 code1 code0 vdd 0 peal4c
