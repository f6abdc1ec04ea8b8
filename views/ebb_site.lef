VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Double-height site of ebb-scan (the ebb-scan specification, paragraph "Under these commands"):
# two 2.72 um sky130_fd_sc_hd rows, VGND rails on both outer edges, VPWR on the shared middle rail.
SITE ebbdbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END ebbdbl

END LIBRARY
