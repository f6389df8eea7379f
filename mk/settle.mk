# Start-up on the extracted core

.PHONY: settle-extracted

# Time both rings from en at ss on the extracted core
settle-extracted: all
	signoff sim benches/studies.toml settle_extracted --corner ss
