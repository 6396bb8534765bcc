dict set design kit ihp-sg13g2
dict set design corner tt
dict set design bias unit_current 1.7e-6
