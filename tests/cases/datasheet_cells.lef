VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
END LIBRARY
