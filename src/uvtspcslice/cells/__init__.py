"""Cell families. Each module registers its cells with `library.register`."""
