table test deck that reaches the array through an include
.include table_deck_core.spice
xcomparator inp inn ck en outp outn avdd 0 sq_comparator
.end
