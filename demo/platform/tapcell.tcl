# a tap at both ends of every row and at most 36 um apart, so that no Activ lies farther than 20 um
# from a tie
tapcell -distance 18 -tapcell_master arq_tap_1 -endcap_master arq_tap_1
