The tables here are the small grid of rockbed.tables, written by `make case-table`
(`rockbed tables --grid small`) for the unit tests. Each file says so in its meta field.
