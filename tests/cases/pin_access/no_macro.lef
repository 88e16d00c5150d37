# No MACRO in this LEF.
VERSION 5.7 ;
END LIBRARY
