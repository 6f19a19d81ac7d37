* frontend: Gm-C integrator, followers and pi network
.include gmc.spice
.include follower.spice
.include pinet.spice

.subckt frontend VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN VP VN CMO CMG
Xgmc VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN OP ON VP VN CMO CMG gmc
Xfollower VDD VSS VBN EN ENB SP SN FP FN follower
Xpinet VSS OP ON FP FN VP VN pinet
.ends frontend
