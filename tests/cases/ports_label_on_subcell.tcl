# The paint under the Y label moves into a subcell placed at the same spot, and the label
# stays in the top cell. The subcell is saved from the output folder, beside the top cell.
ufpac_case::inverter ports_label_on_subcell
set here [pwd]
cd $out
ufpac::place_box [ufpac::centred {*}[dict get $ufpac::pins Y] 0.17]
::magic::select area
::magic::select save ports_label_on_subcell_paint
::magic::delete
::magic::getcell ports_label_on_subcell_paint child 0 0 parent 0 0
cd $here
ufpac_case::save
