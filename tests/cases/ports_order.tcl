# an inverter whose ports are numbered from Y
ufpac_case::inverter ports_order
ufpac_case::save {Y A VGND VNB VPB VPWR}
