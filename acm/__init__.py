"""ACM and Pelgrom design tool of the Gayvar reference."""
