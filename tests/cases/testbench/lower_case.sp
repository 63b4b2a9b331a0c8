lower_case.sp    Sources written in lower case
* ==============================================================================
* lower_case.sp    Deck whose element names are lower case
* ==============================================================================

vdd   vdd   0  {vdd}
bleg  vleg  0  v=min(v(vdd), 1.0)

.end
