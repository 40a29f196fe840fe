* ============================================================================
* giraz.spice: sense amplifier macro, analog part
* ============================================================================

.subckt giraz VDD VSS INP INN VCLAMP OUTP OUTN PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN

* ---- blocks ------------------------------------------------------------------
XB   VDD VSS PD PD_B NB PB bias
XD   VDD VSS PD_IN AZ1_IN AZC_IN ZERO_IN SIG_IN TRK_IN
+    PD PD_B AZ1 AZ1_B AZC AZC_B ZERO ZERO_B SIG SIG_B TRK TRK_B drv
XI   INP INN AP AN ZERO ZERO_B SIG SIG_B VSS insw
XC   AP AN XP XN VCLAMP NB PB AZ1 AZ1_B AZC AZC_B PD_B VDD VSS core
XS   XP XN OUTP OUTN NB TRK TRK_B PD_B VDD VSS sfsh

* ---- estimated wire loads ---------------------------------------------------------
CWIP INP    VSS 20f
CWIN INN    VSS 20f
CWAP AP     VSS 15f
CWAN AN     VSS 15f
CWXP XP     VSS 10f
CWXN XN     VSS 10f
CWOP OUTP   VSS 20f
CWON OUTN   VSS 20f
CWNB NB     VSS 100f
CWCL VCLAMP VSS 20f
CWPD PD     VSS 30f
CWPB PD_B   VSS 100f
CWA1 AZ1    VSS 20f
CWA2 AZ1_B  VSS 20f
CWC1 AZC    VSS 20f
CWC2 AZC_B  VSS 20f
CWZ1 ZERO   VSS 20f
CWZ2 ZERO_B VSS 20f
CWS1 SIG    VSS 20f
CWS2 SIG_B  VSS 20f
CWT1 TRK    VSS 20f
CWT2 TRK_B  VSS 20f

.ends giraz
