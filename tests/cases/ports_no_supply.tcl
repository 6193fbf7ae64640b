# one inverter for each supply, drawn without that supply's label
foreach supply {VPWR VGND VPB VNB} {
    ufpac_case::inverter ports_no_$supply
    ufpac_case::save [lsearch -all -inline -not $ufpac_case::ports $supply]
}
