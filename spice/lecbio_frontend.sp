* Front end
.subckt lecbio_frontend VDD VSS INP INN OUT MODE VCTRL IREF GAIN1 GAIN0

* bias and pseudo-resistor gates
Xbias VDD VSS IREF MODE VREF VCM IPR IB2 MODE_BUF MODE_INV VTAIL VCASN VCASP lecbio_bias
Xprbias VDD VSS VCTRL VREF VCM IPR GAIN1 GAIN0 VG1 VG2 lecbio_prbias

* preamp, its feedback returned on its own output
* The restore switches and the plate switch are held in their resting state: lecbio_restore is
* not connected yet, because with it, or with lecbio_satdet, the whole front end's transients
* stop in ngspice (doc/failures.md).
Xcore VDD VSS INP INN VPRE VPRE VREF VG1 MODE_BUF MODE_INV VTAIL VCASN VCASP VSS VDD VSS VDD lecbio_preamp_core

* preamp load C_Lx
* 0.6 pF with the 16 pF of stage 2 puts the upper corner of the drawn core near the geometric
* centre of each window, since the array shield loads the input nodes.
XCL VPRE VSS cap_cmim w=19.8u l=19.8u

* second stage, its restore switches held open as the preamp's
Xstage2 VDD VSS VPRE OUT OUT VCM VG2 IB2 GAIN1 GAIN0 VSS VDD VSS VDD lecbio_stage2

* wire loads
XWpre VPRE VSS cparasitic c=50f
XWout OUT VSS cparasitic c=50f
.ends lecbio_frontend
