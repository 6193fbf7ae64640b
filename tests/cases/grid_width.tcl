# rails on one site, with a boundary 0.465 um wide
ufpac::cell_begin grid_width 1
::magic::property FIXED_BBOX 0 0 [ufpac::internal 0.465] [ufpac::internal 2.72]
ufpac_case::save {VGND VNB VPB VPWR}
