* own test input of tests/test_datasheet.py
.temp 27
