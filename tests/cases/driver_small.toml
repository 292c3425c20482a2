# ------------------------------------------------------------------------------
# driver_small.toml    small driver sizes for the parameter writer
# ------------------------------------------------------------------------------

[core]
finger_width    = "1.5u"
length          = "200n"
main_fingers    = "24"
aux_fingers     = "8"
replica_fingers = "10"
