* el_bbl_buf_x1, extracted by Magic
* the subcircuit was never written
