# A test datasheet for tools/datasheet_rows.py

<!-- rows: begin (generated) -->
old table
<!-- rows: end -->

After the table.
