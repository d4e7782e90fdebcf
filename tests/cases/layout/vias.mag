magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< via1 >>
rect 0 0 13 40
rect 13 0 40 40
rect 100 100 140 140
<< metal2 >>
rect 300 0 340 200
<< end >>
