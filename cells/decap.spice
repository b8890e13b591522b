* UWB supply decoupling

.subckt decap VDD VSS

* damped decoupling
* 100 pF of MIM in four 130 um plates, 0.068 mm2 in all. The series rppd is near
* sqrt(L/C) for the 1 nH package lead, so a wake-up's current step settles in
* about 1 ns instead of ringing for tens.
XRD VDD DC VSS rppd w=60u l=0.5u b=0 ; about 3.3 ohm
XC1 DC VSS cap_cmim w=130u l=130u ; 25 pF
XC2 DC VSS cap_cmim w=130u l=130u
XC3 DC VSS cap_cmim w=130u l=130u
XC4 DC VSS cap_cmim w=130u l=130u

.ends decap
