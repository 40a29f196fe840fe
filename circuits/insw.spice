* ============================================================================
* insw.spice: input zero and signal switches
* ============================================================================

.subckt insw INP INN AP AN ZERO ZERO_B SIG SIG_B VSS

* ---- zero switches -------------------------------------------------------------
* both plates to INN, the ground-side Kelvin tap; 4 um gives about 300 Ohm
XZP  AP  ZERO  INN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XZN  AN  ZERO  INN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- signal switches -----------------------------------------------------------
XSP  AP  SIG   INP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSN  AN  SIG   INN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- dummies -----------------------------------------------------------------
* half size, on the capacitor side
XDZP AP  ZERO_B AP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDZN AN  ZERO_B AN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDSP AP  SIG_B  AP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDSN AN  SIG_B  AN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends insw
