* stands for every block
.include top.spice
