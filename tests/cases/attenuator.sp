* Matched 6.02 dB T attenuator between 50 ohm ports: series 16.67 ohm, shunt 66.67 ohm.
* At 290 K its noise figure equals its loss, 6.02 dB.
Rseries1 rfin mid 16.6667
Rshunt mid 0 66.6667
Rseries2 mid rfout 16.6667
