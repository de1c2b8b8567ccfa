* extracted zebin_core (test case: only its name is read)
