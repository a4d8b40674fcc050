deck test: top file
.include deck_part.spice
r1 a 0 {rload}
.param root_path="$ROOT/build/rtl/x.vvp"
.end
