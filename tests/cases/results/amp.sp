Amplifier that holds the drawn cell one include down
.include blocks/top.spice
xtop in out top
.end
