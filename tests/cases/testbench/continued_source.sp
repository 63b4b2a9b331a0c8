continued_source.sp    PWL source continued on a second line
* ==============================================================================
* continued_source.sp    Deck whose code source runs over two lines
* ==============================================================================

VDD        vdd        0  {vdd}
VTAC_CODE0 tac_code0  0  pwl(0 0 2u 0 2.01u {vdd}
+ 14u {vdd} 14.01u 0)

.end
