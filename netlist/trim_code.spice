* Trim code chosen at typical

* Written by bench/trim_search.py (make trim) from the search at tt.
.param trim_code=4
