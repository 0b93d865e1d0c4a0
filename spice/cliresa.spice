* ----------------------------------------------------------------------------
* cliresa.spice : top level of the Cliresa receiver macro
* ----------------------------------------------------------------------------

.subckt cliresa VBAT VDDL VSS VSW VC CLK PD NRESO0 NRESO1 NRESO2 NRESO3
+ ZBIAS0 ZBIAS1 READY CHG

* ---------------------------------------------------------------- logic to VBAT
* with VDDL absent as VBAT rises every up-shifter output rises, and PD_BAT
* high then holds the switches safe whatever the other shifted lines say
xup_pd     VBAT VDDL VSS PD     PD_BAT    cliresa_level_up
xup_open   VBAT VDDL VSS open   OPEN_BAT  cliresa_level_up
xup_stop   VBAT VDDL VSS stop   STOP_BAT  cliresa_level_up
xup_boost  VBAT VDDL VSS boost  BOOST_BAT cliresa_level_up
xup_zb0    VBAT VDDL VSS ZBIAS0 ZB0_BAT   cliresa_level_up
xup_zb1    VBAT VDDL VSS ZBIAS1 ZB1_BAT   cliresa_level_up

* ---------------------------------------------------------------- VBAT to logic
* pd_ack returns PD_BAT, so the sequencer stays in reset until the VBAT side
* has seen VDDL come back with PD low
xdn_zc     VDDL VSS ZC_BAT     zc     cliresa_level_down
xdn_lifted VDDL VSS LIFTED_BAT lifted cliresa_level_down
xdn_done   VDDL VSS DONE_BAT   done   cliresa_level_down
xdn_below  VDDL VSS BELOW_BAT  below  cliresa_level_down
xdn_pd     VDDL VSS PD_BAT     pd_ack cliresa_level_down

* ---------------------------------------------------------------- analog core
xbias VBAT VSS PD_BAT IZCD ILIFT cliresa_bias
xzcd  VBAT VSS VC IZCD BOOST_BAT ZB0_BAT ZB1_BAT PD_BAT ZC_BAT cliresa_zcd
xvdet VBAT VDDL VSS VSW clk_det BELOW_BAT cliresa_vdet
xlift VBAT VSS VSW ILIFT PD_BAT OPEN_BAT STOP_BAT SW1_OFF_BAT SW2_ON_BAT
+     LIFTED_BAT DONE_BAT cliresa_lift

* ---------------------------------------------------------------- switches
xsw1 VBAT VSS VSW VC SW1_OFF_BAT cliresa_tank_switch
xsw2 VBAT VSS VSW SW2_ON_BAT cliresa_charge_switch

* ---------------------------------------------------------------- sequencer
xseq VDDL VSS CLK PD pd_ack NRESO0 NRESO1 NRESO2 NRESO3 zc lifted done below
+    READY CHG open stop boost clk_det cliresa_seq

.ends cliresa
