* composite of the blocks and the top, as benches/macro.spice
.include blocks.spice
.include top.spice
