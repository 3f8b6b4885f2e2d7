magic
tech sky130A
<< stand-in of the stack's tiled layout for the datasheet tests >>
<< end >>
