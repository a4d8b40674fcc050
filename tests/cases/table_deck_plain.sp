table test deck without the array
* sq_cdac is named in this comment only
xcomparator inp inn ck en outp outn avdd 0 sq_comparator
ccap topp 0 10p
.end
