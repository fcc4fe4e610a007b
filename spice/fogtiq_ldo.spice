* ----------------------------------------------------------------
* fogtiq_ldo.spice
* Regulator for the 1.2 V quantizer rail
* ----------------------------------------------------------------

.subckt fogtiq_ldo vin vref vreg eq_b en dvdd vtap vfb vss

* ---------------------------------------------------------------- enable
* en (dvdd level, high to regulate) reaches the VIN domain as en_v and en_vb.
* While en_v is low the bias, soft start and pass device are held off and the
* rail is emptied, through devices of their own, never through su. dvdd gates
* the shifter too, since a host without dvdd leaves en floating.
xen     vin  en   dvdd  en_v  en_vb vss                   fogtiq_ldo_enable

* ---------------------------------------------------------------- bias and soft start
xbias   vin  vbp  vcn   su     rdy    vss   en_v  en_vb   fogtiq_ldo_bias
xsoft   vin  vbp  su    vramp  vss    en_vb               fogtiq_ldo_soft

* ---------------------------------------------------------------- loop
xamp    vin  vbp  vcn   vref   vramp  vfb   gate  vss   en_vb   fogtiq_ldo_amp
* The divider tap and the amplifier's feedback input are pins of their own,
* joined one level up, so that the loop bench can break the loop between them.
xpower  vin  rdy  gate  vreg   vtap   vss   en_v  en_vb   fogtiq_ldo_power

* ---------------------------------------------------------------- load
xbal    vreg eq_b  vss                                    fogtiq_ldo_balance

.ends fogtiq_ldo
