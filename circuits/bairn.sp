* Bairn front end

.subckt bairn rf_in rail pgood vss
Xmatch rf_in rf vss lmatch
Xcore rf rail nbias vss rectifier_core
Xlimiter rail vss limiter
Xreference rail vref nbias vss reference
Xpgood rail vref nbias pgood vss pgood
Xdecouple rail vss cap_cmim w=115u l=115u $ 20 pF on-chip decoupling
Cw1 rail vss 50f $ wire estimate, rail trunk
.ends bairn
