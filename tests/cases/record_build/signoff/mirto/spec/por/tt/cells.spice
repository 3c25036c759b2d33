* The cells of bench por
* mirto_por
.subckt mirto_por a b
.ends
