* sentry-ramp top level
* estimated wire loads between blocks, about 100 um of routing each

.subckt sentry_ramp VDD VSS EN VSETP VSETN VCM VREFH VREFL TRI SQ CLK

xbias   VDD VSS EN ibm ibc ibd bias
xmult   VDD VSS xp xn VSETP VSETN ramp ibm CLK mult
xinteg  ramp TRI VSS integ
xcomp   VDD VSS SQ ramp d ibc EN comp
xdriver VDD VSS d VREFH VREFL VCM SQ xp xn CLK ibd EN driver

* wire loads
cw_tri  TRI VSS 30f
cw_ramp ramp VSS 20f
cw_sq   SQ  VSS 10f
cw_xp   xp  VSS 20f
cw_xn   xn  VSS 20f
cw_d    d   VSS 5f
cw_clk  CLK VSS 10f
cw_ibm  ibm VSS 15f
cw_ibc  ibc VSS 15f
cw_ibd  ibd VSS 15f

.ends
