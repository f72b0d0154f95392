* lpf: multiplier load and 200 Hz output filter
.subckt lpf IOUT VZ LPO VSS

* R_L in rppd like Rf, so the gain tracks one resistor type (DR1)
* 1.5 Mohm with Rf at 18 kohm, the product of the two as before; C1 keeps
* the pole near 5 kHz
XRl IOUT VZ VSS rppd w=0.5u l=366.7u b=7
XC1 IOUT VSS cap_cmim w=118.3u l=118.3u

* 200 Hz at typical, about 125 Hz at slow and cold
XR2 IOUT LPO VSS rhigh w=0.5u l=385u b=15
XC2 LPO VSS cap_cmim w=163u l=163u

.ends
