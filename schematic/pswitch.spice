* pswitch: the tile's supply switch, a header from VDD and a retention switch from VRET, break-before-make

.subckt pswitch SLEEP VDD VRET VDDA VSS

* SLEEP INVERTER
XMi_p SLEEPB SLEEP VDD VDD sg13_lv_pmos w=${INV_P}u l=${LENGTH}u ng=1
XMi_n SLEEPB SLEEP VSS VSS sg13_lv_nmos w=${INV_N}u l=${LENGTH}u ng=1

* HEADER GATE
* GH = not (SLEEPB and GRD): the header may close only while SLEEP is low and the retention switch's gate
* has been high for two inverter delays.
XMh_pa GH SLEEPB VDD VDD sg13_lv_pmos w=${NAND_H_P}u l=${LENGTH}u ng=1
XMh_pb GH GRD VDD VDD sg13_lv_pmos w=${NAND_H_P}u l=${LENGTH}u ng=1
XMh_na GH SLEEPB HS VSS sg13_lv_nmos w=${NAND_H_N}u l=${LENGTH}u ng=1
XMh_nb HS GRD VSS VSS sg13_lv_nmos w=${NAND_H_N}u l=${LENGTH}u ng=1

* RETENTION GATE
* GR = not (SLEEP and GHD): the retention switch may close only while SLEEP is high and the header's gate
* has been high for two inverter delays.
XMr_pa GR SLEEP VDD VDD sg13_lv_pmos w=${NAND_R_P}u l=${LENGTH}u ng=1
XMr_pb GR GHD VDD VDD sg13_lv_pmos w=${NAND_R_P}u l=${LENGTH}u ng=1
XMr_na GR SLEEP RS VSS sg13_lv_nmos w=${NAND_R_N}u l=${LENGTH}u ng=1
XMr_nb RS GHD VSS VSS sg13_lv_nmos w=${NAND_R_N}u l=${LENGTH}u ng=1

* FEEDBACK DELAYS
XMdh1_p GH1 GH VDD VDD sg13_lv_pmos w=${DELAY_P}u l=${LENGTH}u ng=1
XMdh1_n GH1 GH VSS VSS sg13_lv_nmos w=${DELAY_N}u l=${LENGTH}u ng=1
XMdh2_p GHD GH1 VDD VDD sg13_lv_pmos w=${DELAY_P}u l=${LENGTH}u ng=1
XMdh2_n GHD GH1 VSS VSS sg13_lv_nmos w=${DELAY_N}u l=${LENGTH}u ng=1
XMdr1_p GR1 GR VDD VDD sg13_lv_pmos w=${DELAY_P}u l=${LENGTH}u ng=1
XMdr1_n GR1 GR VSS VSS sg13_lv_nmos w=${DELAY_N}u l=${LENGTH}u ng=1
XMdr2_p GRD GR1 VDD VDD sg13_lv_pmos w=${DELAY_P}u l=${LENGTH}u ng=1
XMdr2_n GRD GR1 VSS VSS sg13_lv_nmos w=${DELAY_N}u l=${LENGTH}u ng=1

* HEADER, eight fingers in parallel, on while SLEEP is low
XMhead1 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1
XMhead2 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1
XMhead3 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1
XMhead4 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1
XMhead5 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1
XMhead6 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1
XMhead7 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1
XMhead8 VDDA GH VDD VDD sg13_lv_pmos w=${HEADER}u l=${LENGTH}u ng=1

* RETENTION SWITCH, on while SLEEP is high; its well is on VDDA, so no junction opens as VDDA moves
XMret VDDA GR VRET VDDA sg13_lv_pmos w=${RETENTION}u l=${LENGTH}u ng=1

.ends pswitch
