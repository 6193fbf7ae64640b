# ufpac, the QA kit for sky130 standard cells. Magic runs it with a command and cells:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ufpac.tcl COMMAND CELL...
# Each cell is read from its .mag (a kit cell in place under $PDK_ROOT), judged by the command's
# checks in ufpac/COMMAND.tcl and reported in build/ufpac/COMMAND/CELL.rpt. Magic exits with 0
# when every check passed, 1 when one failed and 2 when one could not run.

namespace eval qa {
    variable root [file dirname [file normalize [info script]]]
    variable commands {}
    variable supplies {VPWR VGND VPB VNB}

    # files given beside the cells, by kind and extension
    variable file_types {schematic {.spice .sp .cdl .cir} lef {.lef}}

    # type names of the tech file: alias to canonical name, and each contact's residues
    variable canonical {}
    variable residues {}
    variable sharing {}
}

# Each file in ufpac/ but the report writer is one command of that name.
source [file join $qa::root cells subckt.tcl]
source [file join $qa::root ufpac report.tcl]
foreach path [lsort [glob -directory [file join $qa::root ufpac] *.tcl]] {
    if {[file tail $path] ne "report.tcl"} {
        lappend qa::commands [file rootname [file tail $path]]
        source $path
    }
}

# tech file

proc qa::read_tech {path} {
    variable canonical
    variable residues
    set handle [open $path]
    set text [read $handle]
    close $handle

    set section ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$section eq ""} {
            if {$line in {types contact}} {
                set section $line
            }
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        if {$section eq "types"} {
            set names [split [lindex $line 1] ,]
            foreach name $names {
                dict set canonical $name [lindex $names 0]
            }
        } elseif {[lindex $line 0] ne "stackable"} {
            dict set residues [lindex $line 0] [lrange $line 1 end]
        }
    }
    if {[dict size $canonical] == 0 || [dict size $residues] == 0} {
        error "no types or no contacts in the tech file $path"
    }

    # contact lines may use any alias
    set named {}
    dict for {contact layers} $residues {
        dict set named [dict get $canonical $contact] [lmap layer $layers {dict get $canonical $layer}]
    }
    set residues $named
}

# The layers a type carries: a contact's residues, else the type itself.
proc qa::layers_of {type} {
    variable residues
    if {[dict exists $residues $type]} {
        return [dict get $residues $type]
    }
    return [list $type]
}

# Every type that carries one of the layers of type, so that a label on locali sits on an
# mcon (viali) as Magic attaches it.
proc qa::types_sharing {type} {
    variable canonical
    variable sharing
    if {![dict exists $sharing $type]} {
        set wanted [layers_of $type]
        set found {}
        foreach name [lsort -unique [dict values $canonical]] {
            foreach layer [layers_of $name] {
                if {$layer in $wanted} {
                    lappend found $name
                    break
                }
            }
        }
        dict set sharing $type $found
    }
    return [dict get $sharing $type]
}

# cells

# Finds the .mag of one argument: a path with or without .mag or a trailing slash, or a kit
# cell name such as sky130_fd_sc_hd__inv_1 under $PDK_ROOT. Returns the path, or raises the
# reason it has none.
proc qa::find_layout {argument} {
    if {[file isdirectory $argument]} {
        error "$argument is a folder, not a layout"
    }
    set argument [string trimright $argument /]
    foreach path [list $argument $argument.mag] {
        if {[file isfile $path] && [file extension $path] eq ".mag"} {
            return [file normalize $path]
        }
    }
    if {[regexp {[*?\[]} $argument]} {
        error "no file matches the pattern $argument"
    }
    if {[regexp {^(([A-Za-z0-9_]+?)__[A-Za-z0-9_]+)(\.mag)?$} $argument -> name library]} {
        set folder [file join $::env(PDK_ROOT) sky130A libs.ref $library mag]
        if {![file isdirectory $folder]} {
            error "the kit has no library $library (no folder $folder)"
        }
        set path [file join $folder $name.mag]
        if {![file isfile $path]} {
            error "the kit's $library has no cell $name (no file $path)"
        }
        return [file normalize $path]
    }
    if {[file extension $argument] eq ".mag"} {
        error "no layout file $argument"
    }
    error "no layout file $argument or $argument.mag"
}

proc qa::in_kit {path} {
    set kit [file normalize $::env(PDK_ROOT)]
    return [string equal -length [string length $kit/] $kit/ $path]
}

# Reads a .mag into a dict: name, path, folder, nm (nanometres per unit), paint (each type's
# list of {x1 y1 x2 y2}), labels (dicts of text, type, rect and port index), uses and
# properties. Coordinates are in nanometres. Any line it does not know raises an error.
proc qa::read_mag {path} {
    variable canonical
    if {![file readable $path] || ![file isfile $path]} {
        error "cannot read $path"
    }
    if {[catch {open $path} handle]} {
        error "cannot read $path: $handle"
    }
    set text [read $handle]
    close $handle

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout: its first line is not 'magic'"
    }
    set scale {1 1}
    set lambda_nm [lambda_nm]
    set cell [dict create name [file rootname [file tail $path]] path $path folder [file dirname $path] \
        labels {} uses {} properties {}]
    set paint {}
    set section header
    set number 1
    set use {}
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line}]} {
            error "garbled line $number of $path: $line"
        }
        set nm [expr {$lambda_nm * double([lindex $scale 0]) / [lindex $scale 1]}]
        set word [lindex $line 0]
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {[dict size $use]} {
                dict lappend cell uses $use
                set use {}
            }
            if {$name in {labels properties end checkpaint error_p error_s error_ps}} {
                set section $name
            } elseif {[dict exists $canonical $name]} {
                set section paint
                set type [dict get $canonical $name]
            } else {
                error "unknown layer '$name' on line $number of $path"
            }
            continue
        }
        switch -- $word {
            tech {
                if {[lindex $line 1] ne "sky130A"} {
                    error "$path is drawn in tech '[lindex $line 1]', not sky130A"
                }
                dict set cell tech [lindex $line 1]
                continue
            }
            magscale {
                set scale [numbers $path $number $line 1 2]
                if {[lindex $scale 0] <= 0 || [lindex $scale 1] <= 0} {
                    error "garbled line $number of $path: $line"
                }
                continue
            }
            timestamp {
                continue
            }
            use {
                if {[dict size $use]} {
                    dict lappend cell uses $use
                }
                if {[llength $line] < 3} {
                    error "garbled line $number of $path: $line"
                }
                set use [dict create cell [lindex $line 1] instance [lindex $line 2] \
                    where [lindex $line 3] transform {1 0 0 0 1 0} array {} nm $nm]
                continue
            }
        }
        if {[dict size $use]} {
            switch -- $word {
                transform { dict set use transform [numbers $path $number $line 1 6]; continue }
                array { dict set use array [numbers $path $number $line 1 6]; continue }
                box { continue }
                parameters { continue }
            }
        }
        switch -- $section {
            paint {
                if {$word ne "rect"} {
                    error "unknown line $number in $path (only rect is read in paint): $line"
                }
                dict lappend paint $type [lmap value [numbers $path $number $line 1 4] {expr {$value * $nm}}]
            }
            checkpaint - error_p - error_s - error_ps {
                if {$word ne "rect"} {
                    error "garbled line $number of $path: $line"
                }
            }
            labels {
                dict set cell labels [read_label $path $number $line [dict get $cell labels] $nm]
            }
            properties {
                if {$word ne "string" || [llength $line] < 2} {
                    error "garbled property on line $number of $path: $line"
                }
                dict set cell properties [lindex $line 1] [lrange $line 2 end]
            }
            end {
                error "line $number of $path follows << end >>: $line"
            }
            default {
                error "unknown line $number in $path: $line"
            }
        }
    }
    if {$section ne "end"} {
        error "$path has no << end >> line, so it is cut short"
    }
    dict set cell nm [expr {$lambda_nm * double([lindex $scale 0]) / [lindex $scale 1]}]
    dict set cell paint $paint
    return $cell
}

# Adds the label or port line to the list of labels and returns the list.
proc qa::read_label {path number line labels nm} {
    variable canonical
    set word [lindex $line 0]
    if {$word eq "port"} {
        if {[llength $labels] == 0 || ![string is integer -strict [lindex $line 1]]} {
            error "garbled port on line $number of $path: $line"
        }
        set label [lindex $labels end]
        dict set label port [lindex $line 1]
        dict set label use [lindex $line 3]
        return [lreplace $labels end end $label]
    }
    if {$word ni {rlabel flabel}} {
        error "unknown line $number in $path labels: $line"
    }
    set words [lrange $line 1 end]
    set type [lindex $words 0]
    set words [lrange $words 1 end]
    if {[lindex $words 0] eq "s"} {
        set words [lrange $words 1 end]
    }
    # rlabel: x1 y1 x2 y2 position text; flabel adds font, size, rotation and two offsets
    set count [expr {$word eq "rlabel" ? 5 : 10}]
    if {[llength $words] < $count + 1} {
        error "garbled label on line $number of $path: $line"
    }
    set rect [lmap value [numbers $path $number $words 0 4] {expr {$value * $nm}}]
    if {$type ne "space" && ![dict exists $canonical $type]} {
        error "label on unknown layer '$type' on line $number of $path"
    }
    if {$type ne "space"} {
        set type [dict get $canonical $type]
    }
    lappend labels [dict create text [join [lrange $words $count end]] type $type rect $rect port "" line $number]
    return $labels
}

# The numbers in words first to first+count-1 of a line, or an error naming the line.
proc qa::numbers {path number line first count} {
    set values [lrange $line $first [expr {$first + $count - 1}]]
    if {[llength $values] != $count} {
        error "garbled line $number of $path: $line"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "garbled line $number of $path: $line"
        }
    }
    return $values
}

# Nanometres per lambda of the loaded tech file, from Magic's own GDS scale.
proc qa::lambda_nm {} {
    lassign [::magic::tech lambda] internal lambda
    return [expr {round([::magic::cif scale out] * 1000.0 * $lambda / $internal * 1000.0) / 1000.0}]
}

# The layout the checks read. A cell outside the kit that carries GDS_FILE, GDS_START or
# GDS_END would be written by Magic as those bytes of the kit's GDS, not as its paint, so it
# is judged from a scratch copy without them.
proc qa::judged_layout {command cell} {
    set properties [dict get $cell properties]
    set carried {}
    foreach key {GDS_FILE GDS_START GDS_END} {
        if {[dict exists $properties $key]} {
            lappend carried $key
        }
    }
    dict set cell notes {}
    if {[in_kit [dict get $cell path]] || [llength $carried] == 0} {
        return $cell
    }
    set folder [file join build ufpac $command scratch]
    file mkdir $folder
    set copy [file normalize [file join $folder [dict get $cell name].mag]]
    set handle [open [dict get $cell path]]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line $lines {
        if {![regexp {^string (GDS_FILE|GDS_START|GDS_END) } $line]} {
            lappend kept $line
        }
    }
    set handle [open $copy w]
    puts -nonewline $handle [join $kept \n]
    close $handle
    set judged [read_mag $copy]
    dict set judged folder [dict get $cell folder]
    dict set judged notes [list "the layout carries [join $carried {, }], so Magic would write the\
        kit's GDS bytes for it; it is judged from a scratch copy without them, $copy"]
    return $judged
}

# The paint of the cell and its subcells in the top cell's nanometres: each type's list of
# {x1 y1 x2 y2 instance}, where instance is "" for the top cell's own paint.
proc qa::flat_paint {cell {depth 0}} {
    if {$depth > 20} {
        error "subcells of [dict get $cell name] nest more than 20 deep"
    }
    set flat {}
    dict for {type rects} [dict get $cell paint] {
        dict set flat $type [lmap rect $rects {list {*}$rect ""}]
    }
    foreach use [dict get $cell uses] {
        set child [read_mag [subcell_path $cell $use]]
        lassign [dict get $use transform] a b c d e f
        set nm [dict get $use nm]
        set c [expr {$c * $nm}]
        set f [expr {$f * $nm}]
        set steps {{0 0}}
        if {[llength [dict get $use array]]} {
            lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
            set steps {}
            for {set i 0} {$i <= abs($xhi - $xlo)} {incr i} {
                for {set j 0} {$j <= abs($yhi - $ylo)} {incr j} {
                    lappend steps [list [expr {$i * $xsep * $nm}] [expr {$j * $ysep * $nm}]]
                }
            }
        }
        dict for {type rects} [flat_paint $child [expr {$depth + 1}]] {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2 instance
                set name [dict get $use instance]
                if {$instance ne ""} {
                    set name $name/$instance
                }
                foreach step $steps {
                    lassign $step dx dy
                    set u1 [expr {$a * ($x1 + $dx) + $b * ($y1 + $dy) + $c}]
                    set v1 [expr {$d * ($x1 + $dx) + $e * ($y1 + $dy) + $f}]
                    set u2 [expr {$a * ($x2 + $dx) + $b * ($y2 + $dy) + $c}]
                    set v2 [expr {$d * ($x2 + $dx) + $e * ($y2 + $dy) + $f}]
                    dict lappend flat $type [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                        [expr {max($u1, $u2)}] [expr {max($v1, $v2)}] $name]
                }
            }
        }
    }
    return $flat
}

# The rectangles of every type that carries layer, from paint as flat_paint returns it.
proc qa::rects_of {paint layer} {
    set rects {}
    foreach type [types_sharing $layer] {
        if {[dict exists $paint $type]} {
            lappend rects {*}[dict get $paint $type]
        }
    }
    return $rects
}

proc qa::subcell_path {cell use} {
    set where [dict get $use where]
    set where [string map [list {$PDKPATH} [file join $::env(PDK_ROOT) sky130A] {$PDK_ROOT} $::env(PDK_ROOT)] $where]
    if {$where eq ""} {
        set where [dict get $cell folder]
    } elseif {[file pathtype $where] eq "relative"} {
        set where [file join [dict get $cell folder] $where]
    }
    set path [file join $where [dict get $use cell].mag]
    if {![file isfile $path]} {
        error "subcell [dict get $use cell] of [dict get $cell name] is not found at $path"
    }
    return $path
}

# signoff

# Runs signoff on a configuration of cells, written as build/ufpac/COMMAND/run/NAME.toml, with
# only the given checks, and returns each check's items as {name status text}. An entry is a
# dict of name, layout and, where known, schematic and lef. signoff writes its report in
# build/signoff/NAME/, so the name keeps the library's pending rows from applying.
proc qa::signoff_checks {command name entries checks} {
    set folder [file normalize [file join build ufpac $command run]]
    file mkdir $folder
    set config [file join $folder $name.toml]
    set folders [lsort -unique [lmap entry $entries {file dirname [dict get $entry layout]}]]
    set lines [list "# written by ufpac.tcl $command" "kind = \"cells\"" "kit = \"sky130\"" \
        {[[corner]]} {name = "tt"} {process = "tt"} {vdd = 1.8} {temp = 25} \
        {[library]} {cells = []} "mag_path = \[[join [lmap path $folders {toml $path}] {, }]\]"]
    foreach entry $entries {
        lappend lines {[[cell]]} "name = [toml [dict get $entry name]]" "layout = [toml [dict get $entry layout]]"
        if {[dict exists $entry schematic]} {
            lappend lines "schematic = [toml [dict get $entry schematic]]"
        }
        if {[dict exists $entry lef]} {
            lappend lines "lef = \[[toml [dict get $entry lef]]\]"
        }
    }
    set handle [open $config w]
    puts $handle [join $lines \n]
    close $handle

    set report [file normalize [file join build signoff $name report.json]]
    file delete $report
    set status [catch {exec signoff run $config --only [join $checks ,] </dev/null 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "signoff did not run: $output"
    }
    return [read_signoff_report $report $checks]
}

# One signoff configuration for the cells of a glob: its items of one check, or the reason it
# could not run.
proc qa::signoff_batch {command name entries check} {
    if {[llength $entries] == 0} {
        return {items {} problem ""}
    }
    if {[catch {signoff_checks $command $name $entries $check} found]} {
        return [dict create items {} problem $found]
    }
    return [dict create items [dict get $found $check] problem ""]
}

# Reports the items of a batch that belong to cell name (named so, or name/...), each as the
# check "CHECK ITEM" quoting signoff's text. A batch that could not run, or one with no item
# of the cell, is an error.
proc qa::report_items {batch check name} {
    if {[dict get $batch problem] ne ""} {
        report::check error signoff [dict get $batch problem]
        return
    }
    set count 0
    foreach item [dict get $batch items] {
        lassign $item item_name status text
        if {$item_name eq $name || [string match $name/* $item_name]} {
            report::check $status "$check $item_name" "signoff says \"$text\""
            incr count
        }
    }
    if {$count == 0} {
        report::check error signoff "signoff's report.json has no $check item for $name"
    }
}

# The items of each check in a report.json. A missing, empty or garbled report, a missing
# check or an item with an unknown status is an error.
proc qa::read_signoff_report {path checks} {
    package require json
    if {![file isfile $path]} {
        error "signoff wrote no report.json at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "signoff's report.json at $path is empty"
    }
    if {[catch {json::json2dict $text} data] || [catch {dict size $data}]} {
        error "signoff's report.json at $path is garbled"
    }
    set found {}
    foreach check $checks {
        if {![dict exists $data checks $check items]} {
            error "signoff's report.json at $path has no $check check"
        }
        set items {}
        foreach item [dict get $data checks $check items] {
            if {[catch {dict get $item name} name] || [catch {dict get $item status} status]
                    || [catch {dict get $item text} text]} {
                error "signoff's report.json at $path has a $check item without name, status or text"
            }
            if {$status ni {pass fail error}} {
                error "signoff's report.json at $path gives $check item $name the unknown status '$status'"
            }
            lappend items [list $name $status $text]
        }
        dict set found $check $items
    }
    return $found
}

proc qa::toml {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# The schematic among the given ones whose .subckt has the cell's name, or nothing.
proc qa::schematic_of {name schematics} {
    foreach schematic $schematics {
        if {[subckt_pins $schematic $name] ne ""} {
            return $schematic
        }
    }
    return ""
}

# The pins of subcircuit name in a SPICE or CDL file, or nothing when the file has none.
proc qa::subckt_pins {path name} {
    if {![file isfile $path]} {
        error "cannot read the schematic $path"
    }
    return [ufpac::subckt_ports $path $name]
}

# GDS

# Reads a GDS file into each structure's own shapes on the wanted layers (a list of
# LAYER/DATATYPE keys) and its references. Shapes are polygons as flat x y lists in nanometres.
# A reference is {name transform}, one for each placement of an array, where a transform
# {a b c d e f} takes x y to a x + b y + e, c x + d y + f.
proc qa::read_gds {path layers} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set offset 0
    set nm 1.0
    set current ""
    set element ""
    set structures {}
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucucu length record kind
        if {$length < 4 || $offset + $length > $size} {
            error "garbled GDS record at byte $offset of $path"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- [format %02X $record] {
            03 {
                set nm [expr {[real8 [string range $body 8 15]] * 1e9}]
            }
            06 {
                set current [string trimright $body \0]
                dict set structures $current {shapes {} references {}}
            }
            07 {
                set current ""
            }
            08 - 2D {
                set element [dict create kind shape layer -1 datatype -1 xy {}]
            }
            0A - 0B {
                set element [dict create kind reference name "" reflect 0 angle 0.0 mag 1.0 \
                    columns 1 rows 1 xy {}]
            }
            12 {
                if {$element ne ""} { dict set element name [string trimright $body \0] }
            }
            13 {
                if {$element ne ""} {
                    binary scan $body SS columns rows
                    dict set element columns $columns
                    dict set element rows $rows
                }
            }
            1A {
                if {$element ne ""} {
                    binary scan $body Su flags
                    dict set element reflect [expr {($flags & 0x8000) != 0}]
                }
            }
            1B {
                if {$element ne ""} { dict set element mag [real8 $body] }
            }
            1C {
                if {$element ne ""} { dict set element angle [real8 $body] }
            }
            0D {
                if {$element ne ""} { dict set element layer [signed16 $body] }
            }
            0E - 2E {
                if {$element ne ""} { dict set element datatype [signed16 $body] }
            }
            10 {
                if {$element ne ""} {
                    binary scan $body I* values
                    dict set element xy [lmap value $values {expr {$value * $nm}}]
                }
            }
            11 {
                if {$element ne "" && $current ne ""} {
                    if {[dict get $element kind] eq "reference"} {
                        foreach reference [gds_references $element] {
                            dict with structures $current { lappend references $reference }
                        }
                    } elseif {"[dict get $element layer]/[dict get $element datatype]" in $layers} {
                        set key [dict get $element layer]/[dict get $element datatype]
                        dict with structures $current { dict lappend shapes $key [dict get $element xy] }
                    }
                }
                set element ""
            }
            04 {
                break
            }
        }
    }
    return $structures
}

# The placements of an SREF or AREF element as {name transform}.
proc qa::gds_references {element} {
    set angle [expr {[dict get $element angle] * acos(-1) / 180.0}]
    set mag [dict get $element mag]
    set flip [expr {[dict get $element reflect] ? -1 : 1}]
    set a [expr {$mag * cos($angle)}]
    set b [expr {-$mag * sin($angle) * $flip}]
    set c [expr {$mag * sin($angle)}]
    set d [expr {$mag * cos($angle) * $flip}]
    set xy [dict get $element xy]
    lassign $xy x y
    set columns [dict get $element columns]
    set rows [dict get $element rows]
    set steps {{0 0}}
    if {[llength $xy] == 6} {
        lassign $xy x y x_column y_column x_row y_row
        set steps {}
        for {set i 0} {$i < $columns} {incr i} {
            for {set j 0} {$j < $rows} {incr j} {
                lappend steps [list \
                    [expr {$i * ($x_column - $x) / $columns + $j * ($x_row - $x) / $rows}] \
                    [expr {$i * ($y_column - $y) / $columns + $j * ($y_row - $y) / $rows}]]
            }
        }
    }
    return [lmap step $steps {
        list [dict get $element name] [list $a $b $c $d [expr {$x + [lindex $step 0]}] [expr {$y + [lindex $step 1]}]]
    }]
}

# The polygons on one layer of a structure and of every structure under it, through
# transform, rounded to a thousandth of a nanometre so that a rotation leaves no sliver
# between abutting shapes.
proc qa::gds_polygons {structures name layer {transform {1 0 0 1 0 0}} {depth 0}} {
    if {$depth > 20} {
        error "GDS structures nest more than 20 deep under $name"
    }
    if {![dict exists $structures $name]} {
        error "the GDS has no structure $name"
    }
    lassign $transform a b c d e f
    set found {}
    if {[dict exists $structures $name shapes $layer]} {
        foreach polygon [dict get $structures $name shapes $layer] {
            lappend found [concat {*}[lmap {x y} $polygon {
                list [expr {round(($a * $x + $b * $y + $e) * 1000) / 1000.0}] \
                    [expr {round(($c * $x + $d * $y + $f) * 1000) / 1000.0}]
            }]]
        }
    }
    foreach reference [dict get $structures $name references] {
        lassign $reference child inner
        lassign $inner p q r s t u
        set combined [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
            [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
            [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]]
        lappend found {*}[gds_polygons $structures $child $layer $combined [expr {$depth + 1}]]
    }
    return $found
}

# The same shapes as rectangles {x1 y1 x2 y2}.
proc qa::gds_rects {structures name layer {transform {1 0 0 1 0 0}}} {
    set rects {}
    foreach polygon [gds_polygons $structures $name $layer $transform] {
        lappend rects {*}[polygon_rects $polygon]
    }
    return $rects
}

# A rectilinear polygon cut into rectangles, one horizontal slab at a time: in each slab the
# vertical edges that span it bound the inside pieces by the even-odd rule.
proc qa::polygon_rects {polygon} {
    set count [expr {[llength $polygon] / 2}]
    set edges {}
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        set x1 [lindex $polygon [expr {2 * $k}]]
        set y1 [lindex $polygon [expr {2 * $k + 1}]]
        set next [expr {($k + 1) % $count}]
        set x2 [lindex $polygon [expr {2 * $next}]]
        set y2 [lindex $polygon [expr {2 * $next + 1}]]
        lappend ys $y1
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        } elseif {$x1 != $x2 && $y1 != $y2} {
            error "a GDS polygon has an edge that is neither horizontal nor vertical"
        }
    }
    set ys [lsort -real -unique $ys]
    set rects {}
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set bottom [lindex $ys $j]
        set top [lindex $ys $j+1]
        set middle [expr {($bottom + $top) / 2.0}]
        set xs {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low < $middle && $middle < $high} {
                lappend xs $x
            }
        }
        set xs [lsort -real $xs]
        foreach {left right} $xs {
            lappend rects [list $left $bottom $right $top]
        }
    }
    return $rects
}

proc qa::signed16 {bytes} {
    binary scan $bytes S value
    return $value
}

# An eight-byte GDS real: sign, excess-64 exponent of 16, and a 56-bit fraction.
proc qa::real8 {bytes} {
    binary scan $bytes cu first
    binary scan $bytes @1cu7 fraction
    set mantissa 0
    foreach byte $fraction {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# geometry

# Whether a label's rectangle sits on a paint rectangle: an overlap of some area, or for a
# label of no width or height, a shared point.
proc qa::label_on {label rect} {
    lassign $label x1 y1 x2 y2
    lassign $rect p1 q1 p2 q2
    set width [expr {min($x2, $p2) - max($x1, $p1)}]
    set height [expr {min($y2, $q2) - max($y1, $q1)}]
    if {$x1 == $x2 || $y1 == $y2} {
        return [expr {$width >= 0 && $height >= 0}]
    }
    return [expr {$width > 0 && $height > 0}]
}

# Whether two rectangles of one plane connect: they overlap or share a piece of edge.
proc qa::joined {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b p1 q1 p2 q2
    set width [expr {min($x2, $p2) - max($x1, $p1)}]
    set height [expr {min($y2, $q2) - max($y1, $q1)}]
    return [expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}]
}

# A spatial index of rectangles: the indices of the rectangles that meet each square bucket of
# side size, so that neighbours are found without comparing every pair.
proc qa::index {rects size} {
    set buckets {}
    set i 0
    foreach rect $rects {
        foreach key [bucket_keys $rect $size] {
            dict lappend buckets $key $i
        }
        incr i
    }
    return [list $size $buckets]
}

proc qa::bucket_keys {rect size} {
    lassign $rect x1 y1 x2 y2
    set keys {}
    for {set i [expr {int(floor($x1 / $size))}]} {$i <= int(floor($x2 / $size))} {incr i} {
        for {set j [expr {int(floor($y1 / $size))}]} {$j <= int(floor($y2 / $size))} {incr j} {
            lappend keys $i,$j
        }
    }
    return $keys
}

# The indices of the rectangles that may meet rect.
proc qa::near {index rect} {
    lassign $index size buckets
    set found {}
    foreach key [bucket_keys $rect $size] {
        if {[dict exists $buckets $key]} {
            lappend found {*}[dict get $buckets $key]
        }
    }
    return [lsort -integer -unique $found]
}

# The rectangles connected to any of the seed indices, as indices into rects.
proc qa::component {rects index seeds} {
    set found {}
    foreach seed $seeds {
        dict set found $seed 1
    }
    set queue [dict keys $found]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        set rect [lindex $rects $current]
        foreach i [near $index $rect] {
            if {![dict exists $found $i] && [joined $rect [lindex $rects $i]]} {
                dict set found $i 1
                lappend queue $i
            }
        }
    }
    return [dict keys $found]
}

# Every connected piece of rects, as lists of indices.
proc qa::pieces {rects index} {
    set pieces {}
    set seen {}
    for {set i 0} {$i < [llength $rects]} {incr i} {
        if {[dict exists $seen $i]} {
            continue
        }
        set piece [component $rects $index [list $i]]
        foreach j $piece {
            dict set seen $j 1
        }
        lappend pieces $piece
    }
    return $pieces
}

# The parts of rects that covering leaves bare.
proc qa::uncovered_all {covering rects} {
    set pieces {}
    foreach rect $rects {
        lappend pieces {*}[uncovered $covering $rect]
    }
    return $pieces
}

proc qa::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# The bounding box of rects.
proc qa::bounds {rects} {
    set left Inf; set bottom Inf; set right -Inf; set top -Inf
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# The parts of target that none of rects covers, as rectangles; empty when covered whole.
proc qa::uncovered {rects target} {
    lassign $target x1 y1 x2 y2
    set inside {}
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach rect $rects {
        lassign $rect p1 q1 p2 q2
        if {$p2 <= $x1 || $p1 >= $x2 || $q2 <= $y1 || $q1 >= $y2} {
            continue
        }
        lappend inside $rect
        foreach value [list $p1 $p2] {
            if {$value > $x1 && $value < $x2} { lappend xs $value }
        }
        foreach value [list $q1 $q2] {
            if {$value > $y1 && $value < $y2} { lappend ys $value }
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set gaps {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs $i+1]
        set x [expr {($left + $right) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set bottom [lindex $ys $j]
            set top [lindex $ys $j+1]
            set y [expr {($bottom + $top) / 2.0}]
            set hit 0
            foreach rect $inside {
                lassign $rect p1 q1 p2 q2
                if {$x > $p1 && $x < $p2 && $y > $q1 && $y < $q2} {
                    set hit 1
                    break
                }
            }
            if {$hit} {
                continue
            }
            # a gap just above the last one in this column grows it
            if {[llength $gaps] && [lindex $gaps end 0] == $left && [lindex $gaps end 3] == $bottom} {
                lset gaps end 3 $top
            } else {
                lappend gaps [list $left $bottom $right $top]
            }
        }
    }

    # columns of the same height side by side become one rectangle
    set merged {}
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap left bottom right top
        set joined 0
        for {set k 0} {$k < [llength $merged]} {incr k} {
            lassign [lindex $merged $k] p1 q1 p2 q2
            if {$p2 == $left && $q1 == $bottom && $q2 == $top} {
                lset merged $k 2 $right
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend merged $gap
        }
    }
    return $merged
}

# A length, point or rectangle in um for reports.
proc qa::um {args} {
    set values [lmap value $args {format %.3f [expr {$value / 1000.0}]}]
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    if {[llength $values] == 2} {
        return "([join $values {, }])"
    }
    lassign $values x1 y1 x2 y2
    return "($x1, $y1) to ($x2, $y2)"
}

# running

# Finds and reads the layout of one argument. Returns a job: the argument, the cell's name, its
# source, and either the cell or the reason it cannot be judged. A pattern that matched no file,
# or a folder, has no name, so that no report is written under it.
proc qa::job {command argument} {
    if {[catch {find_layout $argument} path]} {
        set name [file rootname [file tail $argument]]
        if {([regexp {[*?\[]} $argument] && ![file exists $argument]) || [file isdirectory $argument]} {
            set name ""
        }
        return [dict create argument $argument name $name source $argument problem $path]
    }
    set job [dict create argument $argument name [file rootname [file tail $path]] source $path]
    if {[catch {judged_layout $command [read_mag $path]} cell]} {
        dict set job problem $cell
    } else {
        dict set job cell $cell
    }
    return $job
}

# The files given of one kind.
proc qa::given {files kind} {
    variable file_types
    return [lmap path $files {
        expr {[string tolower [file extension $path]] in [dict get $file_types $kind] ? $path : [continue]}
    }]
}

proc qa::run_cell {command job files} {
    if {[dict get $job name] eq ""} {
        puts "ERROR $command [dict get $job argument]: [dict get $job problem]"
        flush stdout
        return ERROR
    }
    report::begin $command [dict get $job name] [dict get $job source]
    if {[dict exists $job problem]} {
        report::check error layout [dict get $job problem]
        return [finish_cell]
    }
    set cell [dict get $job cell]
    foreach note [dict get $cell notes] {
        report::note $note
    }
    set unread [lmap path $files {
        expr {[lsearch -exact [concat {*}[lmap kind [set ${command}::reads] {given $files $kind}]] $path] < 0 ? $path : [continue]}
    }]
    if {[llength $unread]} {
        report::note "$command reads no [join [lsort -unique [lmap path $unread {file extension $path}]] { or }] file, so\
            [join $unread {, }] was not read"
    }
    if {[catch {${command}::run $cell $files} message]} {
        report::check error run "the command stopped: $message"
    }
    return [finish_cell]
}

proc qa::finish_cell {} {
    set verdict [report::finish]
    set line "$verdict $report::command $report::cell"
    if {$verdict ne "PASS"} {
        append line ": [report::reason]"
    }
    puts $line
    flush stdout
    return $verdict
}

proc qa::main {arguments} {
    variable commands
    variable file_types
    set command [lindex $arguments 0]
    if {$command eq ""} {
        puts stderr "usage: magic -dnull -noconsole -rcfile RC ufpac.tcl COMMAND CELL..., COMMAND one of [join $commands {, }]"
        return 2
    }
    if {$command ni $commands} {
        puts stderr "ufpac: unknown command '$command'; the commands are [join $commands {, }]"
        return 2
    }
    foreach variable {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            puts stderr "ufpac: $variable is not set"
            return 2
        }
    }

    set cells {}
    set files {}
    foreach argument [lrange $arguments 1 end] {
        if {[string tolower [file extension $argument]] in [concat {*}[dict values $file_types]]} {
            lappend files $argument
        } else {
            lappend cells $argument
        }
    }
    if {[llength $cells] == 0} {
        puts stderr "ufpac $command: no cell given"
        return 2
    }
    if {[catch {read_tech [::magic::tech filename]} message]} {
        puts stderr "ufpac: cannot read the tech file: $message"
        return 2
    }

    # A command with a prepare step runs it once for all readable cells, before any report.
    set jobs [lmap argument $cells {job $command $argument}]
    if {[llength [info commands ${command}::prepare]]} {
        set ready {}
        foreach job $jobs {
            if {[dict exists $job cell]} {
                lappend ready [dict get $job cell]
            }
        }
        ${command}::prepare $ready $files
    }

    set counts {PASS 0 FAIL 0 ERROR 0}
    foreach job $jobs {
        dict incr counts [run_cell $command $job $files]
    }
    puts "ufpac $command: [llength $cells] cells, [dict get $counts PASS] passed,\
        [dict get $counts FAIL] failed, [dict get $counts ERROR] could not run"
    flush stdout
    if {[dict get $counts ERROR]} {
        return 2
    }
    return [expr {[dict get $counts FAIL] ? 1 : 0}]
}

# Magic passes its own options and the script's name ahead of the script's arguments.
set qa::status [qa::main [lrange $argv [expr {[lsearch -glob $argv *ufpac.tcl] + 1}] end]]
exit $qa::status
