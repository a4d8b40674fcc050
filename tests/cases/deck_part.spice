* included part
v1 a 0 1
.include "/nonexistent/kit/models.spice"
