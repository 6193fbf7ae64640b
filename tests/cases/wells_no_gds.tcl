# The inverter placed as a subcell whose GDS_FILE names a file that does not exist, so Magic
# leaves that structure out of the GDS it writes. The subcell is saved from the output folder,
# beside the top cell.
ufpac_case::inverter wells_no_gds_part
::magic::property GDS_FILE [file join $out no_such_file.gds]
::magic::property GDS_START 0
::magic::property GDS_END 100
ufpac_case::save

set here [pwd]
cd $out
ufpac::cell_begin wells_no_gds 3
::magic::getcell wells_no_gds_part child 0 0 parent 0 0
cd $here
ufpac_case::save {VGND VNB VPB VPWR} {}
