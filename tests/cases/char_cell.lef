# char_cell.lef  abstract of the characteriser's test cell
VERSION 5.7 ;
MACRO rx_cml_in
  CLASS CORE ;
  SIZE 14.400 BY 15.120 ;
  SITE ciopad_slice ;
END rx_cml_in
END LIBRARY
