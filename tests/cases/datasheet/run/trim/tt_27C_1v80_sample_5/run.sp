* trim  Controller trim at 27 C, then the captured code at -40 and 85 C
option temp=-40
option temp=85
