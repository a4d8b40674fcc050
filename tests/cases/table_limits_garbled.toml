# garbled limits file
[[spec]]
name = "cin"
max 250
