# rect_cell: PMOS fingers out of reach of a well tap

The first drawing of MD3 and MD4 used fingers 31.5 um tall (MD3 two, MD4 ten), each well with one tap strip under its row. Magic's full rules refused 17 places in both devices under LU.3, p-diffusion more than 15 um from an n-tap (`signoff run signoff/rect_cell.toml --only drc,lvs`), and the same would have held for every tall finger in the mirror bank. MD3 and MD4 are now drawn as 10.5 um fingers (MD3 six, MD4 thirty), so the strip under each well reaches all of them. Any row whose fingers are taller than 12 um also gets a second tap strip over it, joined to its bulk at the row's dummies, which covers the mirror bank's 15 to 19.5 um fingers. DRC is then clean on both cells.
