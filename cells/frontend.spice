* frontend: Gm-C integrator, followers and pi network
.subckt frontend VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN VP VN
Xgmc VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN OP ON VP VN gmc
Xfollower VDD VSS VBN EN ENB SP SN FP FN follower
Xpinet VSS OP ON FP FN VP VN pinet
.ends frontend
