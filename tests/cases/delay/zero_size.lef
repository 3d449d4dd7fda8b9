# a bit cell LEF of zero width
MACRO ugm_latbit_1
  SIZE 0.000 BY 3.780 ;
END ugm_latbit_1
