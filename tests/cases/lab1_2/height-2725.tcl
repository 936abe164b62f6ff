# breaks: cell height 2.725 um (one grid above 2.72)
# lose: height
property FIXED_BBOX "0 0 552 545"
