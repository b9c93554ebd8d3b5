* trimstep  Output offset against forced trim codes over temperature
foreach temperature -40 27 85
end
