This is not a layout.
5 0 obj << /Length 3 >> stream
rect rect rect
use use
