* ==============================================================================
* macro_pair.inc    sources, macro and electrode pair
* ==============================================================================

.include benches/include/pins.inc

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xmacro avdd 0 dvdd e1 e2 vref en_l cmp_en_l strobe_l tg1_l tg2_l sk1_l sk2_l
+ trim0 trim1 trim2 trim3 above below perigee_analog

.include benches/include/pair.inc
