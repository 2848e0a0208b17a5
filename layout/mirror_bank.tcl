# mirror_bank layout

# Transistors: model, total width and length (um), fingers drawn, drain gate source bulk.
# Resistors: model, width, total length (um), segments drawn, both ends and body.
set devices {
    MB0   {pfet_01v8       56  2.8   4  ib_bank ib_bank vdd  vdd}
    MS5A  {pfet_01v8       56  2.8   4  n3      ib_bank vdd  vdd}
    MS5B  {pfet_01v8       56  2.8   4  n3      ib_bank vdd  vdd}
    MS6   {pfet_01v8       56  2.8   4  n6      ib_bank vdd  vdd}
    MBN   {pfet_01v8       56  2.8   4  vcn     ib_bank vdd  vdd}
    MBN2  {pfet_01v8       56  2.8   4  vcn2    ib_bank vdd  vdd}
    MEN   {pfet_01v8       28  2.8   2  en      ib_bank vdd  vdd}
    MCR   {nfet_01v8       75  0.5   5  vcn     vcn     vcb  vss}
    MCL   {nfet_01v8_lvt   30  1     2  vcb     vcb     vss  vss}
    MCN   {nfet_01v8        2.5  5   1  vcn2    vcn2    vss  vss}
    MBP   {nfet_01v8       14  2.8   1  vcp     n6      vss  vss}
    MCP   {pfet_01v8        2  3     1  vcp     vcp     vdd  vdd}
    M6IN  {nfet_01v8       28  2.8   2  y6      n6      vss  vss}
    M6INC {nfet_01v8       75  0.5   5  n6      vcn     y6   vss}
    M6FA  {nfet_01v8       28  2.8   2  y6f     n6      vss  vss}
    M6FB  {nfet_01v8       28  2.8   2  y6f     n6      vss  vss}
    M6FC  {nfet_01v8      150  0.5  10  fw      vcn     y6f  vss}
    M6PA  {nfet_01v8       28  2.8   2  y6p     n6      vss  vss}
    M6PB  {nfet_01v8       28  2.8   2  y6p     n6      vss  vss}
    M6PC  {nfet_01v8      150  0.5  10  hwp     vcn     y6p  vss}
    M2IN  {nfet_01v8       60  3.75  6  y2      n3      vss  vss}
    M2INC {nfet_01v8      300  0.5  20  n3      vcn2    y2   vss}
    M2S   {nfet_01v8       60  3.75  6  y2s     n3      vss  vss}
    M2SC  {nfet_01v8      300  0.5  20  s       vcn2    y2s  vss}
    M2H   {nfet_01v8       60  3.75  6  y2h     n3      vss  vss}
    M2HC  {nfet_01v8      300  0.5  20  g4      vcn2    y2h  vss}
    M1IN  {pfet_01v8       60  2     4  x1      g1      vdd  vdd}
    M1INC {pfet_01v8      390  0.65 20  s       vcp1    x1   vdd}
    M1F   {pfet_01v8       60  2     4  x1f     g1      vdd  vdd}
    M1FC  {pfet_01v8      390  0.65 20  fw      vcp1    x1f  vdd}
    M1H   {pfet_01v8       60  2     4  x1h     g1      vdd  vdd}
    M1HC  {pfet_01v8      390  0.65 20  h3      vcp1    x1h  vdd}
    M3IN  {nfet_01v8       48  2     4  y3      h3      vss  vss}
    M3INC {nfet_01v8      150  0.5  10  h3      vcn     y3   vss}
    M3N   {nfet_01v8       48  2     4  y3n     h3      vss  vss}
    M3NC  {nfet_01v8      150  0.5  10  hwn     vcn     y3n  vss}
    M4IN  {pfet_01v8      120  1     8  x4      g4      vdd  vdd}
    M4INC {pfet_01v8      300  0.5  20  g4      vcp     x4   vdd}
    M4P   {pfet_01v8      120  1     8  x4p     g4      vdd  vdd}
    M4PC  {pfet_01v8      300  0.5  20  hwp     vcp     x4p  vdd}
    M4N   {pfet_01v8      120  1     8  x4n     g4      vdd  vdd}
    M4NC  {pfet_01v8      300  0.5  20  hwn     vcp     x4n  vdd}
    MEW   {nfet_01v8        0.42 8   1  en      ib_bank vss  vss}
    MIP   {pfet_01v8        1  0.5   1  enb     en      vdd  vdd}
    MIN   {nfet_01v8        0.42 0.5 1  enb     en      vss  vss}
    MKS   {pfet_01v8        1  0.15  1  s       en      vdd  vdd}
    MK4   {pfet_01v8        1  0.15  1  g4      en      vdd  vdd}
    MKP   {pfet_01v8        1  0.15  1  vcp     en      vdd  vdd}
    MK2   {nfet_01v8        0.42 0.15 1 n3      enb     vss  vss}
    MK3   {nfet_01v8        0.42 0.15 1 h3      enb     vss  vss}
    MK6   {nfet_01v8        0.42 0.15 1 n6      enb     vss  vss}
    MKN   {nfet_01v8        0.42 0.15 1 vcn     enb     vss  vss}
    M1G   {nfet_01v8_lvt  200  0.5  10  vdd     s       g1   vss}
    M1GS1 {nfet_01v8       28  2.8   2  vcp1    n6      vss  vss}
    M1GS2 {nfet_01v8       28  2.8   2  vcp1    n6      vss  vss}
    M1GS3 {nfet_01v8       28  2.8   2  vcp1    n6      vss  vss}
    M1GS4 {nfet_01v8       28  2.8   2  vcp1    n6      vss  vss}
    M1GS5 {nfet_01v8       28  2.8   2  vcp1    n6      vss  vss}
    MCS   {nfet_01v8_lvt   50  4     4  vss     s       vss  vss}
    MKG   {pfet_01v8        1  0.15  1  g1      en      vdd  vdd}
    MKN2  {nfet_01v8        0.42 0.15 1 vcn2    enb     vss  vss}
    R1G   {res_high_po_0p35 0.35 1.7  1 g1    vcp1    vss}
}

# Placement: side of the column band, ring net, rows from the bottom up, each
# row's units left to right as DEVICE:FINGERS, with X for a dummy finger
set groups {
    left vss {
        {X R1G:1 X}
        {X MCN:1 X}
        {X MCL:2 X}
        {X MEW:1 MIN:1 MK2:1 MK3:1 MK6:1 MKN:1 MKN2:1 X}
    }
    left vss {
        {X M1GS1:2 M1GS2:2 M1GS3:2 M1GS4:2 M1GS5:2 X}
        {X MCS:4 X}
        {X M1G:10 X}
    }
    left vss {
        {X M2INC:5 M2SC:5 M2HC:5 M2HC:5 M2SC:5 M2INC:5 X}
        {X M2HC:5 M2SC:5 M2INC:5 M2INC:5 M2SC:5 M2HC:5 X}
        {X M2IN:2 M2S:2 M2H:2 X}
        {X M2S:2 M2H:2 M2IN:2 X}
        {X M2H:2 M2IN:2 M2S:2 X}
    }
    left vdd {
        {X MBN2:2 MBN:2 MS6:2 MS5A:2 MB0:2 MS5B:2 MEN:2 MS5B:2 MB0:2 MS5A:2 MS6:2 MBN:2 MBN2:2 X}
    }
    left vss {
        {X M6FA:2 M6PA:2 M6IN:2 M6PB:2 M6FB:2 MBP:1 X}
        {X M6FC:5 M6PC:5 M6INC:5 M6PC:5 M6FC:5 MCR:5 X}
    }
    left vss {
        {X M3IN:2 M3N:2 M3N:2 M3IN:2 X}
        {X M3INC:5 M3NC:5 M3NC:5 M3INC:5 X}
    }
    right vdd {
        {X MCP:1 X}
        {X MIP:1 MKS:1 MK4:1 MKP:1 MKG:1 X}
    }
    right vdd {
        {X M1IN:2 M1F:2 M1H:2 M1H:2 M1F:2 M1IN:2 X}
        {X M1INC:5 M1FC:5 M1HC:5 M1HC:5 M1FC:5 M1INC:5 X}
        {X M1HC:5 M1FC:5 M1INC:5 M1INC:5 M1FC:5 M1HC:5 X}
    }
    right vdd {
        {X M4IN:2 M4P:2 M4N:2 M4IN:2 M4P:2 M4N:2 M4N:2 M4P:2 M4IN:2 M4N:2 M4P:2 M4IN:2 X}
        {X M4INC:5 M4PC:5 M4NC:5 M4NC:5 M4PC:5 M4INC:5 X}
        {X M4NC:5 M4PC:5 M4INC:5 M4INC:5 M4PC:5 M4NC:5 X}
    }
}

set ports {vdd vss s n3 fw hwp hwn ib_bank}

source [file join [file dirname [info script]] common.tcl]
lay::run mirror_bank $devices $groups $ports build/layout
