"""Rolid's Python model: the golden TRI-DEMRZ cell selection and the spectrum measurement."""
