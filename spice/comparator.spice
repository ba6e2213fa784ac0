* ============================================================================
* comparator.spice   PMOS-input two-stage comparator with output inverter
* ============================================================================
*
* Junction areas are left at 0 so that the models compute them per finger.
* Current sources use the bias unit, sg13_lv_pmos W=1u L=4u at about 50 nA
* from VBP, one finger per unit.

.subckt comparator VDD VSS INP INM VBP OUT

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* tail, 30 units, about 1.7 uA; leaves 0.3 V across it at ss, -40 C, 1.08 V
XTAIL        tail    VBP     VDD   VDD   sg13_lv_pmos w=30u  l=4u   ng=30

* input pair in weak inversion for gm/ID, short L keeps the output node light
XINPUT_M     mirror  INM     tail  tail  sg13_lv_pmos w=2u   l=0.5u
XINPUT_P     first   INP     tail  tail  sg13_lv_pmos w=2u   l=0.5u

* mirror load, L=2u keeps V_DS above saturation at ff, 125 C
XMIRROR_IN   mirror  mirror  VSS   VSS   sg13_lv_nmos w=0.5u l=2u
XMIRROR_OUT  first   mirror  VSS   VSS   sg13_lv_nmos w=0.5u l=2u

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* two copies of the mirror device, so the stage tracks the mirror voltage
XGAIN_A      second  first   VSS   VSS   sg13_lv_nmos w=0.5u l=2u
XGAIN_B      second  first   VSS   VSS   sg13_lv_nmos w=0.5u l=2u

* The load is 28 units, two short of the balanced 30. The stage then trips
* early by an offset that grows with temperature, which cancels the input
* stage lag that also grows with temperature. Do not round it to 30.
XLOAD        second  VBP     VDD   VDD   sg13_lv_pmos w=28u  l=4u   ng=28

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

XINVERT_N    OUT     second  VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u
XINVERT_P    OUT     second  VDD   VDD   sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* tail and load rows span about 30 um of fingers
XWIRE_TAIL   tail    VSS     cparasitic c=3f
XWIRE_SECOND second  VSS     cparasitic c=3f
XWIRE_FIRST  first   VSS     cparasitic c=1f
XWIRE_MIRROR mirror  VSS     cparasitic c=1f

.ends comparator
