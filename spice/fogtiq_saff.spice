* ----------------------------------------------------------------
* fogtiq_saff.spice
* Bank of fifteen sense-amplifier flip-flops
* ----------------------------------------------------------------

.subckt fogtiq_saff sae
+ q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
+ g01 g02 g03 g04 g05 g06 g07 g08 g09 g10 g11 g12 g13 g14 g15
+ t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ dvdd vss

* ---------------------------------------------------------------- latches
* Quantizer k inverts, so g_k is the positive input: t_k is 1 above transition k.
xlatch01  sae  g01  q01  t01  dvdd  vss  fogtiq_saff_latch
xlatch02  sae  g02  q02  t02  dvdd  vss  fogtiq_saff_latch
xlatch03  sae  g03  q03  t03  dvdd  vss  fogtiq_saff_latch
xlatch04  sae  g04  q04  t04  dvdd  vss  fogtiq_saff_latch
xlatch05  sae  g05  q05  t05  dvdd  vss  fogtiq_saff_latch
xlatch06  sae  g06  q06  t06  dvdd  vss  fogtiq_saff_latch
xlatch07  sae  g07  q07  t07  dvdd  vss  fogtiq_saff_latch
xlatch08  sae  g08  q08  t08  dvdd  vss  fogtiq_saff_latch
xlatch09  sae  g09  q09  t09  dvdd  vss  fogtiq_saff_latch
xlatch10  sae  g10  q10  t10  dvdd  vss  fogtiq_saff_latch
xlatch11  sae  g11  q11  t11  dvdd  vss  fogtiq_saff_latch
xlatch12  sae  g12  q12  t12  dvdd  vss  fogtiq_saff_latch
xlatch13  sae  g13  q13  t13  dvdd  vss  fogtiq_saff_latch
xlatch14  sae  g14  q14  t14  dvdd  vss  fogtiq_saff_latch
xlatch15  sae  g15  q15  t15  dvdd  vss  fogtiq_saff_latch

.ends fogtiq_saff
