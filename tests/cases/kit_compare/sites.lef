VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_inv_1

MACRO case_inv_1_tall
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_inv_1_tall 0 0 ;
  SIZE 1.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_inv_1_tall

MACRO case_no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_no_size 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_no_size

MACRO case_part_site
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_part_site 0 0 ;
  SIZE 1.50 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_part_site

MACRO case_o21ai_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_o21ai_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END case_o21ai_1

END LIBRARY
