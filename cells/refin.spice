* refin: on-chip coupling of the reference tone into the tail transconductor
.subckt refin REF VRY YP YN VSS

* high-pass near 550 Hz (16 pF, 18.3 Mohm)
* Its lead is the largest part of the channel phase at 20 kHz (DR24). 8 pF
* gave 4.1 degrees at fast_hot, where rhigh is low, and the channel 5.6.
* More C rather than more rhigh, since a longer rhigh adds its own
* distributed capacitance and takes gain.
XCp REF YP cap_cmim w=103.3u l=103.3u
XRp YP VRY VSS rhigh w=0.5u l=420u b=15

* matched branch keeps YN at the same impedance and bias as YP
XCn YN VSS cap_cmim w=103.3u l=103.3u
XRn YN VRY VSS rhigh w=0.5u l=420u b=15

.ends
