* trim DAC alone
