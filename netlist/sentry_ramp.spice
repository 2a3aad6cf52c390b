* sentry-ramp top level, as the top cell draws it

.subckt sentry_ramp VDD VSS EN VSETP VSETN VCM VREFH VREFL TRI SQ CLK

xbias   VDD VSS EN ibm ibc ibd bias
xmult   VDD VSS xp xn VSETP VSETN ramp ibm CLK mult
xinteg  ramp TRI VSS integ
xcomp   VDD VSS SQ ramp d ibc EN comp
xdriver VDD VSS d VREFH VREFL VCM SQ xp xn CLK ibd EN driver

.ends
