* The cells of bench power
* mirto_core, extracted by the project
* mirto_core
.subckt mirto_core a b
.ends
* mirto_bias
.subckt mirto_bias a b
.ends
