* Comments only: there is no .subckt in this file (3 lines).

* end
