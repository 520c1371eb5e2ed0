# Test cases

The raw-file tests (`tests/test_rawfile.py`) read small ngspice raw files that are written afresh in a scratch folder for each test session, by the `raw_cases` fixture in `tests/conftest.py`. No raw file is committed.

- `make_raw.sp`: a resistor divider and an RC low-pass (no kit needed), written in binary and ascii, three plots each (operating point, transient, AC).
- `make_broken.py`: broken copies of those two files (truncated, garbled, no points, empty), each breaking one thing described in the script.
