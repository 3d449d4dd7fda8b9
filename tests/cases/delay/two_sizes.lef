# a bit cell LEF with two SIZE lines
MACRO ugm_latbit_1
  SIZE 4.320 BY 3.780 ;
  SIZE 4.800 BY 3.780 ;
END ugm_latbit_1
