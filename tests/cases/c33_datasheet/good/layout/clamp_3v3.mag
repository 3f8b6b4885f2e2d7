magic
tech sky130A
<< stand-in of the tiled layout for the datasheet tests >>
<< end >>
