/* A library whose groups are never closed; tests/test_liberty.py: OpenSTA must warn on it */
library (bad) {
  delay_model : table_lookup;
  cell (x) {
