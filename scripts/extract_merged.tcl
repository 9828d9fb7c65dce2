# Capacitance-only extraction of the drawn core with parallel devices merged, so that
# each transistor is simulated as one device of many fingers.
crashbackups stop
drc off
if {[catch {
    gds read gb_core.gds
    load gb_core
    flatten gb_core_flat
    load gb_core_flat
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice subcircuit top on
    ext2spice -o gb_core_merged.raw.spice
} problem]} {
    puts "extraction failed: $problem"
    exit 1
}
quit -noprompt
