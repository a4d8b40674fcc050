* table test core: the array instance spans a continuation line
xarray topp b8 b7 b6 b5 b4 b3 b2 b1
+ b0 bd avss sq_cdac
