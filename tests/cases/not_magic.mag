this is not a layout
<< end >>
