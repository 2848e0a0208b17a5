# rect_cell layout

# Transistors: model, total width and length (um), fingers drawn, drain gate source bulk.
# Resistors: model, width, total length (um), segments drawn, both ends and body.
set devices {
    MD1  {nfet_01v8_lvt   13 0.15  1  s         va        d      vss}
    MD2  {nfet_01v8_lvt  260 0.15 20  va        va        vrect  vss}
    MD3  {pfet_01v8_lvt   63 0.6   6  n3        vb        d      d}
    MD4  {pfet_01v8_lvt  315 0.6  30  vbd       vb        vrect  vrect}
    MB1  {pfet_01v8        4 2     2  ib_loop_n ib_loop_n vdd    vdd}
    MB2  {pfet_01v8        4 2     2  va        ib_loop_n vdd    vdd}
    MB5  {pfet_01v8        4 2     2  vb        ib_loop_n vdd    vdd}
    MB3  {nfet_01v8        2 2     2  ib_loop_p ib_loop_p vss    vss}
    MB4  {nfet_01v8        2 2     2  vbd       ib_loop_p vss    vss}
    MB6  {nfet_01v8        2 2     2  vbd       ib_loop_p vss    vss}
    RLS1 {res_high_po_0p35 0.35 118 10 vb       vbr       vss}
    RLS2 {res_high_po_0p35 0.35 118 10 vbr      vbs       vss}
    MCA  {nfet_01v8        0.42 0.5  1  va        pd        vss    vss}
    MIN  {nfet_01v8        0.42 0.15 1  pdb       pd        vss    vss}
    MCB  {pfet_01v8        0.42 0.5  1  vb        pdb       vdd    vdd}
    MIP  {pfet_01v8        0.42 0.15 1  pdb       pd        vdd    vdd}
    MSH  {nfet_01v8        2    0.15 1  vbs       pdb       vbd    vss}
}

# Placement: side of the column band, ring net, rows from the bottom up, each
# row's units left to right as DEVICE:FINGERS, with X for a dummy finger
set groups {
    left  vss {{X MB4:1 MB6:1 MB3:2 MB6:1 MB4:1 X}}
    left  vss {{X MD2:10 X} {X MD1:1 X} {X MD2:10 X}}
    left  vss {{X RLS1:10 RLS2:10 X}}
    left  vss {{X MCA:1 MIN:1 X} {X MSH:1 X}}
    right vdd {{X MD4:15 X} {X MD3:6 X} {X MD4:15 X}}
    right vdd {{X MB2:1 MB5:1 MB1:2 MB5:1 MB2:1 X}}
    right vdd {{X MCB:1 MIP:1 X}}
}

set ports {vdd vss d s n3 vrect ib_loop_n ib_loop_p pd}

source [file join [file dirname [info script]] common.tcl]
lay::run rect_cell $devices $groups $ports build/layout
