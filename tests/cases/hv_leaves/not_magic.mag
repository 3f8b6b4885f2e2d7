drawn in another tool
rect 0 0 10 10
