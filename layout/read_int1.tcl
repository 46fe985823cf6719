# Read the drawn first integrator into Magic
#
# Works in a folder of its own under build/, where Magic's side files land, and loads
# celda_int1 from its GDS, expanded.
proc read_int1 {root folder} {
    file mkdir $root/build/$folder
    cd $root/build/$folder
    drc off
    gds read $root/build/gds/celda_int1.gds
    load celda_int1
    select top cell
    expand
}
