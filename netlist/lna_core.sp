* UWB LNA core

.include lna_amp.sp
.include lna_mirror.sp
.include lna_dac.sp

.subckt lna_core rfin rfout vcc gnd iref trim3 trim2 trim1 trim0
+ cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2
xamp rfin rfout vcc gnd cin lg e1 c1 e2 cby gby gc2 g2 b2 c2 ld2 stack lna_amp
xmirror bias lg gnd lna_mirror
xdac iref trim3 trim2 trim1 trim0 bias vcc gnd stack lna_dac
.ends lna_core
