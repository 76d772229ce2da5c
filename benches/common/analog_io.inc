* peal4c testbench: reference, microphone and tester pin
* The bench drives mic_src, and places the channel between in, out, pin and iref.

Iref iref 0 5n

* amplified microphone output: 300 Ohm with 10 pF, then the 10 kOhm series resistor
Rmic mic_src mic 300
Cmic mic 0 10p
Rin mic in 10k

* tester pin
Cpin pin 0 20p
Rpin pin 0 1meg
