MACRO fl_inv_1
    CLASS CORE ;
    SIZE 1.44 BY 3.36 ;
END fl_inv_1
