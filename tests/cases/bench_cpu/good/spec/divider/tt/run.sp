* Crevo divider
