* own test input of tests/test_datasheet.py, the head of a cells file
* ebesh_core, extracted by Magic
