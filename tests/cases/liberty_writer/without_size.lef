# ------------------------------------------------------------------------------
# without_size.lef           macro without SIZE
# ------------------------------------------------------------------------------
MACRO sg13g2_IOPadIn
    CLASS PAD INPUT ;
    ORIGIN 0 0 ;
END sg13g2_IOPadIn
END LIBRARY
